weights_onehot: unit weights of the extracted slice from one-hot transfers into an ideal virtual ground

* PH2 is stretched to 1 us so that every BOT node has settled long before the window
* closes. Cycle 0 selects nothing and gives the baseline, cycle k selects element k-1.
.param tph2=1u
.param gap={(1/fs - 2*tphase)/2}
.param period={tphase + gap + tph2 + gap}
.param cycles=10

* D edges, 2 ns clear of PH1's rising and falling ramps
.param early=3n
.param late={tphase - 3n}

* supplies and references
vvdd vdd 0 {vdd}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}

* virtual ground
vtop top 0 {vcm}

* clocks
vph1 ph1 0 PULSE(0 {vdd} 0 1n 1n {tphase-1n} {period})
vph2 ph2 0 PULSE(0 {vdd} {tphase+gap} 1n 1n {tph2-1n} {period})

* selection, element i high in cycle i+1 only; D moves early in odd cycles, late in even ones
vd0 d0 0 PWL(0 0 {1*period+early} 0 {1*period+early+1n} {vdd} {2*period+late} {vdd} {2*period+late+1n} 0)
vd1 d1 0 PWL(0 0 {2*period+late} 0 {2*period+late+1n} {vdd} {3*period+early} {vdd} {3*period+early+1n} 0)
vd2 d2 0 PWL(0 0 {3*period+early} 0 {3*period+early+1n} {vdd} {4*period+late} {vdd} {4*period+late+1n} 0)
vd3 d3 0 PWL(0 0 {4*period+late} 0 {4*period+late+1n} {vdd} {5*period+early} {vdd} {5*period+early+1n} 0)
vd4 d4 0 PWL(0 0 {5*period+early} 0 {5*period+early+1n} {vdd} {6*period+late} {vdd} {6*period+late+1n} 0)
vd5 d5 0 PWL(0 0 {6*period+late} 0 {6*period+late+1n} {vdd} {7*period+early} {vdd} {7*period+early+1n} 0)
vd6 d6 0 PWL(0 0 {7*period+early} 0 {7*period+early+1n} {vdd} {8*period+late} {vdd} {8*period+late+1n} 0)
vd7 d7 0 PWL(0 0 {8*period+late} 0 {8*period+late+1n} {vdd} {9*period+early} {vdd} {9*period+early+1n} 0)
vd8 d8 0 PWL(0 0 {9*period+early} 0 {9*period+early+1n} {vdd})

xdut top vrefp vrefn d0 d1 d2 d3 d4 d5 d6 d7 d8 ph1 ph2 vdd 0 scdac9

.include $ROOT/benches/charge_integrator.sp

* Trapezoidal integration with tight tolerances. A chgtol under its default stops the run at
* the first PH2 edge with a too-small timestep on a D source.
.options method=trap reltol=1e-6 abstol=1e-15

.csparam cs_period={period}
.csparam cs_t1fall={tphase}
.csparam cs_t2={tphase + gap}
.csparam cs_tph2={tph2}
.csparam cs_vrefp={vrefp}
.csparam cs_vrefn={vrefn}
.csparam cs_cycles={cycles}
.tran 1n {cycles*period} 0 2n

.control
set num_threads=1
run

* Charge of each cycle from the start of PH1's falling ramp, while BOT still sits on VREFN,
* to the start of PH2's falling ramp. The selected BOT floats between the phases and takes
* TGN's turn-off charge, so a window that opened at PH2's rise would see a step of
* VREFP - VBOT instead of VREFP - VREFN.
let q = vector(cs_cycles)
let q_ph2 = vector(cs_cycles)
let offset_mv = vector(cs_cycles)
let n = 0
while n < cs_cycles
  let t_fall = n * cs_period + cs_t1fall
  let t_rise = n * cs_period + cs_t2
  let t_end = t_rise + cs_tph2
  meas tran q_a find v(qint) at=$&t_fall
  meas tran q_b find v(qint) at=$&t_rise
  meas tran q_c find v(qint) at=$&t_end
  let q[n] = q_c - q_a
  let q_ph2[n] = q_c - q_b
  if n > 0
    let element = n - 1
    meas tran v_bot find v(xdut.bot$&element) at=$&t_rise
    let offset_mv[n] = 1000 * (v_bot - cs_vrefn)
  end
  let n = n + 1
end

let w = 1e15 * (q - q[0]) / (cs_vrefp - cs_vrefn)
let w_ph2 = 1e15 * (q_ph2 - q_ph2[0]) / (cs_vrefp - cs_vrefn)
let q0_fc = 1e15 * q[0]
let w0_ff = w[1]
let w1_ff = w[2]
let w2_ff = w[3]
let w3_ff = w[4]
let w4_ff = w[5]
let w5_ff = w[6]
let w6_ff = w[7]
let w7_ff = w[8]
let w8_ff = w[9]
set numdgt=7
print q0_fc
print w0_ff w1_ff w2_ff w3_ff w4_ff w5_ff w6_ff w7_ff w8_ff

* not figures: the window that opens at PH2's rise, and BOT's offset from VREFN there
let n = 1
while n < cs_cycles
  let element = n - 1
  let a = w_ph2[n]
  let b = offset_mv[n]
  echo "element $&element from PH2 rise $&a fF, BOT offset $&b mV"
  let n = n + 1
end
.endc
.end
