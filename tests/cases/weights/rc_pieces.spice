* Nine elements as an "rc" extraction writes them: nets in pieces (NET__*), resistors between.
* One 4.85 um MIM device per element (50 fF in mim_model.spice) and 1 fF of coupling from two
* pieces each; element 4 has 0.5 fF more, written with BOT first. Expected: w = 51 fF, w4 = 51.5 fF.
.subckt scdac9 TOP VREFP VREFN D0 D1 D2 D3 D4 D5 D6 D7 D8 PH1 PH2 VDD VSS
X0 TOP__1 bot0__1 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X1 TOP__2 bot1 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X2 TOP bot2__3 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X3 bot3__1 TOP__4 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X4 TOP__5 bot4__2 sky130_fd_pr__cap_mim_m3_1 l=4.85
+ w=4.85
X5 TOP__6 bot5__1 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X6 TOP__7 bot6__1 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X7 TOP__8 bot7__1 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X8 TOP__9 bot8__1 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X9 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X10 VREFN D4 bot4 VSS sky130_fd_pr__nfet_01v8 ad=0.345 pd=2.69 as=0.14 ps=1.28 w=1 l=0.15
R0 TOP TOP__1 0.5
R1 bot0 bot0__1 12.5
R2 bot4 bot4__2 3.2
C0 TOP__1 bot0 0.4f
C1 TOP__2 bot0__1 6e-16
C2 TOP__3 bot1 0.4e-15
C3 TOP bot1__2 0.6f
C4 TOP__5 bot2 4e-16
C5 TOP__5 bot2__3 6e-16
C6 TOP bot3 1e-15
C7 TOP__6 bot4 0.4f
C8 TOP__6 bot4__2 0.6f
C9 bot4__7 TOP__9 0.5f
C10 TOP bot5 1f
C11 TOP bot6 1f
C12 TOP bot7__4 1f
C13 TOP bot8 1f
* not between TOP and an element: each must be left out
C20 TOP VSS 100f
C21 bot1 bot2 3f
C22 TOP__2 bot40 1f
C23 TOPX bot3 1f
C24 top_shield bot2__1 1f
C25 VSS bot5 2f
C26 bot5__1 float7 0.2f $ **FLOATING
.ends scdac9
