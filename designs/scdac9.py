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
    # Switch, sized on settling against charge and driver load. At VREFP = 1.35 V the nMOS
    # of TGP is nearly off at ss_hot, so TGP conducts through its pMOS; TGN at VREFN = 0.45 V
    # conducts mainly through its nMOS. At these sizes the full-scale step settles with a
    # time constant of 0.88 ns at ss_hot (settle bench, error at 10 ns 1.2e-3 % of full
    # scale), so 150 ns leave the error at the simulator's floor with room for the route
    # resistance and for a larger Cu. The same gates at the kit's minimum width (0.42 um)
    # settle with 4.4 ns, also far inside the row; the wider pMOS keeps TGP's resistance
    # flat over the BOT swing at ss_hot, and the gates stay small against Cu (a few fF of
    # gate charge against 209 fF) so that the drivers stay at minimum size.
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
