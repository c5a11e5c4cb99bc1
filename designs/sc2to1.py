"""sc2to1: the 2:1 switched-capacitor converter that makes the 0.9 V mid-rail beside the modulator.

Sizes with their reasons; each figure quoted is a hand number or a named probe until a
named run of the converter's benches replaces it.
"""
from rimtile.blocks.sc2to1 import Converter, Inverters, Phases
from rimtile.description import GuardRing, Mos, TransmissionGate

DESIGN = Converter(
    name="sc2to1",
    # 1 pF units. Cfly = 10 pF puts the slow-switching output resistance 1/(4 Cfly fs) at
    # 9.8 kohm, about 15.5 mV of droop for the 1.58 uA load against the 30 mV row. Cout = 20 pF
    # takes the switched load's 0.26 pC at PH2's edge with about 14 mV of step at ff_cold,
    # under the 25 mV ripple row (design review, finding NR1).
    unit_cap=1000.0,
    cfly=10,
    cout=20,
    rows=5,
    # S1 and S4 see a rail at their source and conduct well; S2 and S3 sit at VDD/2. Their
    # nFETs are in isolated p-wells with the body on the lower terminal, which keeps the body
    # effect off at the slow-cold corner (a 1 um gate on the rails is 337 kohm at ss, -40 C,
    # 1.62 V; the plan's probe gave 16 mV of droop there with 4 um gates so drawn).
    s1=Mos(w=4.0, l=0.15, fingers=2),
    s2=TransmissionGate(n=Mos(w=4.0, l=0.15, fingers=2), p=Mos(w=8.0, l=0.15, fingers=2)),
    s3=TransmissionGate(n=Mos(w=4.0, l=0.15, fingers=2), p=Mos(w=8.0, l=0.15, fingers=2)),
    s4=Mos(w=2.0, l=0.15),
    driver=Inverters(
        first_n=Mos(w=0.42, l=0.15), first_p=Mos(w=0.84, l=0.15),
        second_n=Mos(w=1.0, l=0.15), second_p=Mos(w=2.0, l=0.15),
    ),
    guard_ring=GuardRing(width=0.8, contact_pitch=0.5),
    phases=Phases(s1="PH1", s2="PH1", s3="PH2", s4="PH2"),
)
