"""sc2to1: the 2:1 switched-capacitor converter that makes the 0.9 V mid-rail beside the modulator.

Sizes with their reasons; each figure quoted is a hand number or a named probe until a
named run of the converter's benches replaces it.
"""
from rimtile.blocks.sc2to1 import Converter, Inverters
from rimtile.primitives.params import GuardRing, Mos, TransmissionGate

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
    # 1.62 V). Every pFET, drivers included, is 0.25 um long: at ff, 125 C a 0.15 um pfet_01v8
    # leaks about 115 nA per um of width at 1.62 V against 25 pA at 0.25 um, and a
    # schematic-level probe with 0.15 um pFETs read 49% efficiency at ff_hot (row at least 55%).
    # The driver's nFETs take the same length, because an inverter is drawn with both gates on
    # one poly line.
    # The switches are as small as droop allows. What VDD pays each cycle for the gates, the
    # drivers and their met3 tracks is most of the efficiency lost on the extracted converter:
    # twice these widths read 54 to 56%, these 61.6 to 62.9% at the five corners, with droop
    # 14 to 18 mV (a review bench outside the project on the "c" netlist; the converter's own
    # benches come next).
    s1=Mos(w=2.0, l=0.25),
    s2=TransmissionGate(n=Mos(w=2.0, l=0.15), p=Mos(w=4.0, l=0.25)),
    s3=TransmissionGate(n=Mos(w=2.0, l=0.15), p=Mos(w=4.0, l=0.25)),
    s4=Mos(w=1.0, l=0.15),
    driver=Inverters(
        first_n=Mos(w=0.42, l=0.25), first_p=Mos(w=0.84, l=0.25),
        second_n=Mos(w=0.5, l=0.25), second_p=Mos(w=1.0, l=0.25),
    ),
    guard_ring=GuardRing(width=0.8, contact_pitch=0.5),
)
