inl: charge of each element alone into an ideal virtual ground, for the endpoint INL

* Two warm-up cycles, then one cycle with no element selected and one with each element
* alone. TOP sits on an ideal source at vcm and every BOT is driven at both instants read,
* so an element's charge depends on its own switches alone: Q(k, p) is the empty cycle's
* charge plus the one-hot excess of each element p..p+k-1 (mod 9). `rimtile inl` (the
* bench's post) forms that table and takes the endpoint INL. Two more cycles, code 8 at
* pointer 0 and code 4 at pointer 8, are simulated as they are, and the post prints how far
* they lie from the composed table (composition_pct_fs), which catches a charge that
* depends on the code. benches/inl_full.sp simulates every code at every pointer and is
* this bench's second simulation.
* Q runs from the start of PH1's falling ramp to the start of PH2's falling ramp, so TGN's
* turn-off charge falls inside it.

vvdd vdd 0 {vdd}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
vtop top 0 {vcm}

xdut top vrefp vrefn d0 d1 d2 d3 d4 d5 d6 d7 d8 ph1 ph2 vdd 0 scdac9

.include $ROOT/benches/inl_stim.sp
.include $ROOT/benches/charge_integrator.sp
.include $ROOT/benches/inl_measure.sp
.end
