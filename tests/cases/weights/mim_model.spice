* Test model of cap_mim_m3_1: the kit's nominal 2 fF/um2 on (w + 0.15)(l + 0.15), no resistance
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {2e-15*(w+0.15)*(l+0.15)}
.ends
