* Hand-written extracted netlist of a four-element slice x with known capacitance. At tt the
* kit's MIM model gives 2 fF/um2 on (w + 0.15)(l + 0.15): 50 fF at 4.85 um, 8 fF at 1.85 um.
.subckt x TOP VREFP VREFN D0 D1 D2 D3 PH1 PH2 VDD VSS
* elements, w = 51, 52, 53, 54 fF
X0 TOP bot0 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X1 TOP bot1 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X2 bot2 TOP sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X3 TOP bot3 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
C0 TOP bot0 1f
C1 bot1 TOP 2f
C2 TOP bot2 3f
C3 TOP bot3 4f
* TOP outside the elements: VSS 100 + 8 fF, VDD 5 fF
C4 TOP VSS 100f
C5 VDD TOP 5f
X4 TOP VSS sky130_fd_pr__cap_mim_m3_1 l=1.85 w=1.85
* plates outside their elements: bot0 13, bot1 22, bot2 6, bot3 7 fF
C6 bot0 VSS 10f
C7 bot0 bot1 2f
C8 VREFN bot0 1f
C9 bot1 VSS 20f
C10 bot2 VSS 5f
C11 bot2__1 VSS 1f
C12 bot3 VSS 7f
C13 bot3 bot3__2 0.5f
* a dummy unit and the switches' terminals on the plates
X5 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X6 bot0 enp VREFP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 VREFN enn bot0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 bot1 enp VREFP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X9 bot2 enp VREFP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X10 bot3 enp VREFP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 bot2 bot2__1 2.5
.ends x
