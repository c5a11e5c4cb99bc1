* Settling measurement, shared by benches/settle.sp and its test on an ideal RC.
* The including deck has the ideal virtual ground vtop, the charge integrator of
* benches/charge_integrator.sp and the parameters t_step (start of the step) and t_end (the
* settled instant).


* reltol 1e-6 holds the figure to a tenth of the limit (tests/test_settle_power.py); the
* step cap keeps a time point within 0.5 ns of every instant read
.options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
.csparam cs_t_step={t_step}
.csparam cs_t_end={t_end}
.tran 0.1n {t_end + 5n} 0 0.5n

.control
set num_threads=1
run
meas tran q_start find v(qint) at=$&cs_t_step
let t_150 = cs_t_step + 150e-9
let t_10 = cs_t_step + 10e-9
let t_30 = cs_t_step + 30e-9
meas tran q_150 find v(qint) at=$&t_150
meas tran q_10 find v(qint) at=$&t_10
meas tran q_30 find v(qint) at=$&t_30
meas tran q_end find v(qint) at=$&cs_t_end
let q_fs = q_end - q_start
let error_pct_fs = 100 * abs(q_150 - q_end) / abs(q_fs)
let q_fs_fc = 1e15 * q_fs
let error_10ns_pct = 100 * abs(q_10 - q_end) / abs(q_fs)
let error_30ns_pct = 100 * abs(q_30 - q_end) / abs(q_fs)
set numdgt=8
print error_pct_fs q_fs_fc error_10ns_pct error_30ns_pct
* a time constant from the errors at 10 and 30 ns, where both are above the floor
if error_30ns_pct > 1e-6
  let tau_ns = 20 / ln(error_10ns_pct / error_30ns_pct)
  print tau_ns
end
.endc
