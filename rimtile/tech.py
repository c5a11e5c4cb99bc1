"""SKY130 facts the generators use: grid, layers and rule values.

All lengths are integers in nanometres on the kit's 5 nm grid. Rule names in comments are
the kit's (KLayout deck sky130A_mr and Magic's sky130A tech file); where the two decks
differ, the larger value is kept.
"""

GRID = 5                      # nm, manufacturing grid

# Transistors (sky130_fd_pr nfet_01v8 / pfet_01v8)
NFET_MIN_W = 0.42             # um
NFET_MIN_L = 0.15             # um
PFET_MIN_W = 0.42             # um
PFET_MIN_L = 0.15             # um

# MIM capacitor cap_mim_m3_1: the kit model's nominal area capacitance and edge growth
# (parameters sw_cap_mim_ca and sw_cap_mim_dw): C = ca * (w + dw) * (l + dw)
MIM_CA_FF_UM2 = 2.0
MIM_DW_UM = 0.15

CAPM_MIN_W = 1000             # capm.1
# Least sub-unit side that Magic draws clean with TOP's via4 over the middle of the top plate:
# at 2.30 um Magic's mimcc contact under the via4 breaks via3.1 + 2 * via3.4 in every active
# unit, at 2.32 um drc and lvs pass (signoff drc and lvs on 48 and 49 fF units, 2026-12-23)
UNIT_SIDE_MIN = 2320
CAPM_SPACE = 840              # capm.2a
CAPM_M3_ENC = 140             # capm.3
CAPM_VIA3_ENC = 200           # mimcc inside capm (the kit's generator uses 0.2 um)
CAPM_TOP_M4_ENC = 5           # met4 over the mimcc area
CAPM_VIA2_SPACE = 100         # capm.8 (Magic)
CAPM_VIA3_SPACE = 140         # capm.5 (KLayout)
CAPM_M3_SPACE = 1340          # capm.11 (Magic; KLayout 0.5)
BOT_PLATE_SPACE = 1200        # capm.2b, between bottom plates
BOT_MARGIN = 450              # our bottom plate beyond capm: holds via2 (capm.8) and via3 (capm.5)

# BOT routes: met2 slots in the channel between the via2 pads of neighbouring columns
ROUTE_WIRE = 140              # met2 wire (m2.1)
ROUTE_SLOT = 280              # wire plus m2.2 spacing

# Metals: (min width, min spacing)
LI = (170, 170)
M1 = (140, 140)
M2 = (140, 140)
M3 = (300, 300)
M4 = (300, 300)
M4_WIDE_SPACE = 400           # m4.5ab, next to metal wider than 3 um
M5 = (1600, 1600)

# Magic contact areas (the cut array is generated inside): size of a one-cut contact
MCON = 170
VIA1 = 260
VIA2 = 280
VIA3 = 320
VIA4 = 1180
LICON = 170
TAP_CONTACT_PITCH_MIN = 360   # a tap ring's licon and mcon rows: mcon 0.17 + mcon.2 spacing 0.19
TAP_RING_MIN_W = 410          # licon 0.17 plus tap enclosure 0.12 on both sides

# Magic layer names
LAYERS = {
    "ndiff": "ndiff", "pdiff": "pdiff", "poly": "poly", "nwell": "nwell", "dnwell": "dnwell", "pwell": "pwell",
    "ptap": "psd", "ntap": "nsd", "ptapc": "psc", "ntapc": "nsc",
    "ndc": "ndc", "pdc": "pdc", "pc": "pc",
    "li": "li", "mcon": "mcon", "m1": "m1", "via1": "via1", "m2": "m2", "via2": "via2",
    "m3": "m3", "via3": "via3", "m4": "m4", "via4": "via4", "m5": "m5",
    "capm": "mimcap", "capmc": "mimcc",
}


def nm(um: float) -> int:
    """A length in um as integer nm; a length off the manufacturing grid is an error."""
    v = int(round(um * 1000))
    if v % GRID:
        raise ValueError(f"{um} um is off the {GRID} nm grid")
    return v


def mid(a: int, b: int) -> int:
    """Midpoint of a and b (nm), on the grid (rounded down)."""
    return (a + b) // 2 // GRID * GRID
