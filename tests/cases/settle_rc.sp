settle_rc: the settling measurement on an ideal RC with a known time constant

* A step of vrefp - vrefn at t_step through r into c, whose other plate is the ideal
* virtual ground vtop. Q(t) = c (vrefp - vrefn) (1 - exp(-(t - t_step)/tau)), so the
* error at 150 ns is exp(-150 ns/tau). The test sets tau (and may move t_end).
.param vrefp=1.35 vrefn=0.45 vcm=0.9
.param c=200f tau=16n
.param t_step=100n hold=5u
.param t_end={t_step + hold}

vstep in 0 PWL(0 {vrefn} {t_step} {vrefn} {t_step + 1p} {vrefp})
r1 in bot {tau/c}
c1 bot top {c}
vtop top 0 {vcm}

.include INTEGRATOR
.include MEASURE
.end
