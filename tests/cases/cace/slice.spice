* Stand-in for the extracted slice. CACE's copy and the sign-off's bench cells are compared
* only by the text of subcircuit scdac9, so two equal short netlists serve.
.subckt scdac9 TOP VREFP VREFN D0 D1 D2 D3 D4 D5 D6 D7 D8 PH1 PH2 VDD VSS
X0 VDD xsw7_enn xsw7_ennb VDD sky130_fd_pr__pfet_01v8 ad=0.168 pd=1.24 as=0.2898 ps=2.37 w=0.84 l=0.15
C0 TOP BOT0 1.2f
.ends
