settle: charge of a full-scale step into an ideal virtual ground, PH2 held 5 us

* Code 0 for two cycles, then code 8 (D0..D7) with that PH2 held for {hold}. TOP sits on
* an ideal source at vcm. The charge is taken from the start of the held PH2's rising ramp;
* 150 ns later is where a normal phase's falling ramp would start, before any switch
* moves, so no charge injection enters either value.

vvdd vdd 0 {vdd}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
vtop top 0 {vcm}

xdut top vrefp vrefn d0 d1 d2 d3 d4 d5 d6 d7 d8 ph1 ph2 vdd 0 scdac9

.include $ROOT/benches/settle_stim.sp

* start of the held PH2 and the two instants read
.param t_step={step_cycle/fs + tphase + (1/fs - 2*tphase)/2}
.param t_end={t_step + hold}

.include $ROOT/benches/charge_integrator.sp
.include $ROOT/benches/settle_measure.sp
.end
