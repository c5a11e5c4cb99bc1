inl_full: charge of every code at every DWA pointer into an ideal virtual ground

* Two warm-up cycles, then for each pointer p = 0..8 the codes k = 0..8, elements
* p..p+k-1 (mod 9) selected for one whole cycle. TOP sits on an ideal source at vcm.
* Q(k, p) runs from the start of PH1's falling ramp to the start of PH2's falling ramp.
* This is the second simulation of the inl bench (83 cycles against its 12); its post is
* `rimtile inl --full`.

vvdd vdd 0 {vdd}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
vtop top 0 {vcm}

xdut top vrefp vrefn d0 d1 d2 d3 d4 d5 d6 d7 d8 ph1 ph2 vdd 0 scdac9

.include $ROOT/benches/inl_full_stim.sp
.include $ROOT/benches/charge_integrator.sp
.include $ROOT/benches/inl_measure.sp
.end
