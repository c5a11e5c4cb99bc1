* Charge of each measured cycle, shared by benches/inl.sp and benches/inl_full.sp. The
* including deck has the slice's stimulus (parameters cycles and warmup) and the charge
* integrator of benches/charge_integrator.sp. The charges go to inl_charges.txt.

* Options against a run with trtol=1 added at tt: reltol 1e-3 moves no code's error by more
* than 0.0010% of full scale (38 s on one core), reltol 1e-4 by 0.00013% (86 s). Both lie
* under a tenth of the 0.05% limit. The step cap matters most: without it ngspice steps at
* tstep. ngspice must run in the kit's compatibility mode (ngbehavior=hsa), as signoff and
* CACE run it.
.options reltol=1e-3 abstol=1e-15 chgtol=1e-18
.csparam cs_cycles={cycles}
.csparam cs_warmup={warmup}
.csparam cs_period={1/fs}
* Each charge is read 0.5 ns before a falling ramp starts, where no switch moves, so it is the
* charge from the ramp's start. At the start itself ngspice's value on some cycles already
* holds part of the ramp's injection (about 0.001 fC an element from cycle 23 on in the
* 83-cycle run), which put 0.0015% of full scale between the two INL benches.
.csparam cs_t1fall={tphase - 0.5n}
.csparam cs_t2fall={2*tphase + (1/fs - 2*tphase)/2 - 0.5n}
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
