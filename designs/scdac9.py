"""scdac9: one slice of the nine-level switched-capacitor feedback DAC, DWA over nine units.

The default design of the project (`make` builds every view of it into build/scdac9/).
Sizes with their reasons; each figure quoted is a hand number until a named run replaces it.
"""
from rimtile.description import Description, Driver, GuardRing, Mos, Switch, TransmissionGate

DESIGN = Description(
    name="scdac9",
    levels=9,
    units=9,              # eight for nine levels, one extra (the reference paper's technique)
    osr=64,
    # Cu = 200 fF: kT/C and mismatch (0.047 % per 100 um2 unit from the kit's model) against
    # the current row (2 fs k Cu dV = 7.4 uA at k = 8, limit 20 uA: Cu <= about 450 fF).
    unit_cap=200.0,
    split=4,              # 4 x 50 fF sub-units of 4.85 um, one per quadrant of the core
    placement=((0, 1, 2),
               (3, 4, 5),
               (6, 7, 8)),
    # Baseline switch: at VREFP = 1.35 V the nMOS of TGP is nearly off at ss_hot, so TGP is
    # sized by its pMOS; TGN at VREFN = 0.45 V conducts mainly through its nMOS. Settling
    # at these sizes is measured in the settle bench (a later issue).
    switch=Switch(
        tgp=TransmissionGate(n=Mos(w=1.0, l=0.15), p=Mos(w=2.0, l=0.15)),
        tgn=TransmissionGate(n=Mos(w=1.0, l=0.15), p=Mos(w=2.0, l=0.15)),
    ),
    # Driver gates load only the switch gates (a few fF): minimum-length, near-minimum width.
    driver=Driver(
        inv_n=Mos(w=0.42, l=0.15), inv_p=Mos(w=0.84, l=0.15),
        nand_n=Mos(w=0.84, l=0.15), nand_p=Mos(w=0.84, l=0.15),
    ),
    guard_ring=GuardRing(width=0.8, contact_pitch=0.5),
    dummy_rings=1,
    pitch=7.5,
)
