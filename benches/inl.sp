inl: charge of every code at every DWA pointer into an ideal virtual ground

* Two warm-up cycles, then for each pointer p = 0..8 the codes k = 0..8, elements
* p..p+k-1 (mod 9) selected for one whole cycle. TOP sits on an ideal source at vcm.
* Q(k, p) runs from the start of PH1's falling ramp to the start of PH2's falling ramp,
* so TGN's turn-off charge falls inside it. The charges go to inl_charges.txt, and
* `rimtile inl` (the bench's post) takes the endpoint INL from them.

vvdd vdd 0 {vdd}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
vtop top 0 {vcm}

xdut top vrefp vrefn d0 d1 d2 d3 d4 d5 d6 d7 d8 ph1 ph2 vdd 0 scdac9

.include $ROOT/benches/inl_stim.sp

.include $ROOT/benches/charge_integrator.sp

* Options against a run with trtol=1 added at tt: reltol 1e-3 moves no code's error by more
* than 0.0010% of full scale (38 s on one core), reltol 1e-4 by 0.00013% (86 s). Both lie
* under a tenth of the 0.05% limit. The step cap matters most: without it ngspice steps at
* tstep.
.options reltol=1e-3 abstol=1e-15 chgtol=1e-18
.csparam cs_cycles={cycles}
.csparam cs_warmup={warmup}
.csparam cs_period={1/fs}
.csparam cs_t1fall={tphase}
.csparam cs_t2fall={2*tphase + (1/fs - 2*tphase)/2}
.tran 1n {cycles/fs} 0 5n

.control
set num_threads=1
run
let charges = vector(cs_cycles - cs_warmup)
let n = cs_warmup
while n < cs_cycles
  let ta = n * cs_period + cs_t1fall
  let tb = n * cs_period + cs_t2fall
  meas tran qa find v(qint) at=$&ta
  meas tran qb find v(qint) at=$&tb
  let charges[n - cs_warmup] = qb - qa
  let n = n + 1
end
setplot new
let charge = tran1.charges
set numdgt=12
print charge > inl_charges.txt
echo "inl: charges of" $&cs_cycles "cycles written"
.endc
.end
