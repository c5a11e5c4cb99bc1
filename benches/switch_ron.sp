* Reference switches of one element: on-resistance at a DC operating point
* The datasheet (rimtile/datasheet.py) copies this deck into its run folder beside
* switch_ron_dut.spice, which holds the model header, the switch cell wrapped as subcircuit
* dut (BOT VREFP VREFN D PH1 PH2 VDD VSS) and the parameters vdd, vrefp, vrefn and vdrop.
.include switch_ron_dut.spice

vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* TGP conducting: PH2 and D high, PH1 low, so ENP = PH2 & D is high and ENN low
xtgp botp vrefp vrefn vdd vss vdd vdd vss dut
vbotp botp 0 {vrefp - vdrop}

* TGN conducting: PH1 high, D and PH2 low, so ENN = PH1 | !D is high and ENP low
xtgn botn vrefp vrefn vss vdd vss vdd vss dut
vbotn botn 0 {vrefn + vdrop}

.control
set num_threads=1
op
set numdgt=10
* current flows from VREFP into botp and from botn into VREFN
let ron_tgp = (v(vrefp) - v(botp)) / i(vbotp)
let ron_tgn = (v(botn) - v(vrefn)) / (0 - i(vbotn))
print ron_tgp ron_tgn
.endc
.end
