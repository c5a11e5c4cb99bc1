cm_pair: input common mode of a P/N slice pair on a fully differential integrator

* The integrator, its top-plate switches and its common-mode feedback are ideal and belong
* to the bench. The slices are built from the real cells, one scdac9_array and nine
* scdac9_switch each, until the slice is one cell.

* TOP's PH1 reset level, Description.top_reset_level (0.5 V for the default design).
* --at vtop=0.9 shows the case with TOP reset to vcm.
.param levels=9 units=9
.param vtop={vcm - (levels-1)/(2*units)*(vrefp-vrefn)}

* Integrator. Cint = 12 Cu keeps each output within 0.35 V of vcm for this code sequence.
.param cu=200f cint={12*cu} aol=1e5

* The inputs start 0.2 V below vcm. At the rule's reset level a start at vcm would meet the
* row even if no charge were transferred.
.param vx0={vcm - 0.2}

* Extra capacitance from each TOP to VSS, 0 in a sign-off run (a what-if for schematic runs)
.param cptop=0
.param gap={(1/fs - 2*tphase)/2}
.param period={1/fs}

* supplies and references
vvdd vdd 0 {vdd}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
vvcm vcm 0 {vcm}
vvtop vtopr 0 {vtop}

* clocks
vph1 ph1 0 PULSE(0 {vdd} 0 1n 1n {tphase-1n} {1/fs})
vph2 ph2 0 PULSE(0 {vdd} {tphase+gap} 1n 1n {tphase-1n} {1/fs})

* top-plate switches, closed from the start of their phase's rising ramp to the start of
* its falling ramp
.model swtop sw vt=0.5 vh=0 ron=10 roff=1e13
vs1c s1c 0 PULSE(0 1 0 10p 10p {tphase-10p} {1/fs})
vs2c s2c 0 PULSE(0 1 {tphase+gap} 10p 10p {tphase-10p} {1/fs})
s1p topp vtopr s1c 0 swtop
s1n topn vtopr s1c 0 swtop
s2p topp inp s2c 0 swtop
s2n topn inn s2c 0 swtop

* amplifier with ideal output common-mode feedback; the inputs draw no current
eop outp vcm inn inp {aol/2}
eom outm vcm inp inn {aol/2}
cip inp outp {cint}
cin inn outm {cint}

ctpp topp 0 {cptop}
ctpn topn 0 {cptop}

* slice P
xap topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 0 scdac9_array
xsp0 bp0 vrefp vrefn dp0 ph1 ph2 vdd 0 scdac9_switch
xsp1 bp1 vrefp vrefn dp1 ph1 ph2 vdd 0 scdac9_switch
xsp2 bp2 vrefp vrefn dp2 ph1 ph2 vdd 0 scdac9_switch
xsp3 bp3 vrefp vrefn dp3 ph1 ph2 vdd 0 scdac9_switch
xsp4 bp4 vrefp vrefn dp4 ph1 ph2 vdd 0 scdac9_switch
xsp5 bp5 vrefp vrefn dp5 ph1 ph2 vdd 0 scdac9_switch
xsp6 bp6 vrefp vrefn dp6 ph1 ph2 vdd 0 scdac9_switch
xsp7 bp7 vrefp vrefn dp7 ph1 ph2 vdd 0 scdac9_switch
xsp8 bp8 vrefp vrefn dp8 ph1 ph2 vdd 0 scdac9_switch

* slice N
xan topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 0 scdac9_array
xsn0 bn0 vrefp vrefn dn0 ph1 ph2 vdd 0 scdac9_switch
xsn1 bn1 vrefp vrefn dn1 ph1 ph2 vdd 0 scdac9_switch
xsn2 bn2 vrefp vrefn dn2 ph1 ph2 vdd 0 scdac9_switch
xsn3 bn3 vrefp vrefn dn3 ph1 ph2 vdd 0 scdac9_switch
xsn4 bn4 vrefp vrefn dn4 ph1 ph2 vdd 0 scdac9_switch
xsn5 bn5 vrefp vrefn dn5 ph1 ph2 vdd 0 scdac9_switch
xsn6 bn6 vrefp vrefn dn6 ph1 ph2 vdd 0 scdac9_switch
xsn7 bn7 vrefp vrefn dn7 ph1 ph2 vdd 0 scdac9_switch
xsn8 bn8 vrefp vrefn dn8 ph1 ph2 vdd 0 scdac9_switch

* selection bits, written by benches/gen_cm_pair.py
.include $ROOT/benches/cm_pair_stim.sp

.ic v(inp)={vx0} v(inn)={vx0}

.param tstop={cm_cycles/fs}
.param tlast={(cm_cycles-1)/fs + gap + 2*tphase}
.csparam cs_vcm={vcm}
.csparam cs_vtop={vtop}
.csparam cs_vx0={vx0}
.csparam cs_cptop={cptop}
.csparam cs_period={period}
.csparam cs_t2={gap + 2*tphase}
.csparam cs_cycles={cm_cycles}
.csparam cs_tlast={tlast}
.tran 0.5n {tstop} 0 2n

.control
set num_threads=1
run
echo "reset_level_v $&cs_vtop start_v $&cs_vx0 cptop_f $&cs_cptop"
* 1 ns before the last transfer switch opens
let tmeas = cs_tlast - 1n
meas tran vxp_end find v(inp) at=$&tmeas
meas tran vxn_end find v(inn) at=$&tmeas
meas tran outp_max max v(outp)
meas tran outp_min min v(outp)
let vx_cm_end = (vxp_end + vxn_end) / 2
let vx_cm_dev_mv = 1000 * abs(vx_cm_end - cs_vcm)
echo "vx_cm_end_v $&vx_cm_end"
echo "vx_cm_dev_mv = $&vx_cm_dev_mv"
* common mode and differential half-output at the end of every PH2
linearize v(inp) v(inn) v(outp) v(outm)
let n = 0
while n < cs_cycles
  let k = floor((n * cs_period + cs_t2 - 1n) / 0.5n + 0.5)
  let cyc_mv = 1000 * ((v(inp)[k] + v(inn)[k]) / 2 - cs_vcm)
  let dm_mv = 500 * (v(outp)[k] - v(outm)[k])
  echo "cycle $&n vx_cm_minus_vcm_mv $&cyc_mv dm_half_mv $&dm_mv"
  let n = n + 1
end
.endc
.end
