* A coupling capacitor whose value is not a number
.subckt scdac9 TOP VREFP VREFN D0 D1 D2 D3 D4 D5 D6 D7 D8 PH1 PH2 VDD VSS
X0 TOP bot0 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
C0 TOP bot0 1..5f
.ends scdac9
