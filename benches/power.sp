power: current from VDD, VREFP and VREFN with code 8 through the DWA rotation

* Two warm-up cycles, then 18 measured cycles of code 8, elements p..p+7 with p moving by
* 8 mod 9 each cycle. TOP sits on an ideal source at vcm.

vvdd vdd 0 {vdd}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
vtop top 0 {vcm}

xdut top vrefp vrefn d0 d1 d2 d3 d4 d5 d6 d7 d8 ph1 ph2 vdd 0 scdac9

.include $ROOT/benches/power_stim.sp

* Mean currents need about 1%. reltol 1e-3 reads 9.636 uA at tt against 9.656 uA with
* reltol 1e-4 and chgtol 1e-18, in 4.5 s instead of 22 s. Without a step cap ngspice
* limits the step to tstep (0.1 ns here) and the run takes 61 s.
.options reltol=1e-3
.csparam cs_from={warmup/fs}
.csparam cs_to={(warmup + measured)/fs}
.tran 1n {(warmup + measured)/fs} 0 5n

.control
set num_threads=1
run
meas tran i_vdd avg i(vvdd) from=$&cs_from to=$&cs_to
meas tran i_vrefp avg i(vvrefp) from=$&cs_from to=$&cs_to
meas tran i_vrefn avg i(vvrefn) from=$&cs_from to=$&cs_to
* a source's current is positive into its + node, so a supply that delivers reads negative
let i_vdd_ua = -1e6 * i_vdd
let i_vrefp_ua = 1e6 * abs(i_vrefp)
let i_vrefn_ua = 1e6 * abs(i_vrefn)
let i_total_ua = i_vdd_ua + i_vrefp_ua + i_vrefn_ua
print i_total_ua i_vdd_ua i_vrefp_ua i_vrefn_ua
.endc
.end
