"""The switch row of sc2to1: S1 to S4 and their clock drivers, under the capacitors."""
from __future__ import annotations

from dataclasses import dataclass
from typing import Any

from .. import tech
from ..circuit import Circuit, _mos
from ..magic.tcl import Cell, Rect
from ..primitives import driver, mos, tgate
from ..primitives.params import DescriptionError, Mos, TransmissionGate
from ..primitives.tgate import Body

PORTS = [("CT", "inout"), ("CB", "inout"), ("VMID", "inout"), ("PH1", "in"), ("PH2", "in"),
         ("VDD", "inout"), ("VSS", "inout")]
PHASES = ("PH1", "PH2")
# The driven clock at each gate: S1 and S2 conduct in PH1, S3 and S4 in PH2. nFET gates take
# PHxD and pFET gates PHxB.
GATES = {"s1": "PH1B", "s2.n": "PH1D", "s2.p": "PH1B", "s3.n": "PH2D", "s3.p": "PH2B", "s4": "PH2D"}
# PHxB and PHxD swing in opposite directions on the same edge, so they are kept off
# neighbouring tracks: their coupling, charged from VDD every cycle, cost about 1.5 points of
# efficiency on the extracted converter when they were neighbours.
TRACKS = ("PH1B", "PH2B", "PH1D", "PH2D")

# Each transmission gate's nFET is in an isolated p-well on its lower terminal. Its deep n-well,
# the n-well ring and the pFET in that ring are on its higher terminal, so each deep n-well has
# one net and only the drivers' VDD n-well has to keep 4.5 um from it (nwell.7).
S2_NETS, S3_NETS = ("VMID", "CB"), ("CT", "VMID")           # (higher, lower)
S2_BODY = Body("isolated", n_body="CB", p_well="VMID")
S3_BODY = Body("isolated", n_body="VMID", p_well="CT")

# Row geometry (nm)
RAIL = 480                  # VDD and VSS met1 rails
PTAP = (125, 385)           # p-tap strip under VSS
NTAP = (470, 180)           # n-tap strip under VDD, below the top edge
TAP_PITCH = 360             # licon.2 and mcon.2 on one pitch
PSDM_ENC = 135              # p-tap strip inset, so that its psdm stays inside the cell
NWELL_TAP = 180             # diff/tap.10
DIFF_TAP = 270              # p-diffusion to the n-tap strip (diff/tap.3)
M1_SPACE, M2_SPACE = 140, 140
NWELL_DNWELL = 4500         # a VDD n-well to a deep n-well on another net (nwell.7)
DNWELL_SPACE = 6300         # dnwell.3
FIRST_X = 1000              # first inverter strip, room for its input contact and PH1's via
DEVICE_GAP = 700            # strip to strip: a gate contact, its met1 and met2 between them
S4_GAP = 400                # S2's n-well to S4's strip (diff/tap.9 0.34)
EDGE = 300
PH_Y = (1000, 1500)         # PH1 and PH2 met2 lines
CLOCK_W = 300
TRACK_W, TRACK_PITCH = 340, 700  # met3 tracks: via2 with met3.4 inside, met3.2 between
PAD_H = 1000                # terminal pads along the top edge
RISER_W = 500
VIA1, VIA2 = tech.VIA1, tech.VIA2
LAND = VIA2 + 2 * 45        # met2 around a via2 (via2.4a)
VIA_PAD = VIA1 + 60


@dataclass(frozen=True)
class Parts:
    """The row's sizes, checked; the second inverter defaults to the first."""

    s1: Mos
    s2: TransmissionGate
    s3: TransmissionGate
    s4: Mos
    inv_n: Mos
    inv_p: Mos
    second_n: Mos
    second_p: Mos


def _kind(name: str, value: Any, cls: type) -> None:
    if not isinstance(value, cls):
        raise DescriptionError(name, f"must be a {cls.__name__}, got {type(value).__name__}")


def parts(s1, s2, s3, s4, inv_n, inv_p, second_n=None, second_p=None) -> Parts:
    second_n = inv_n if second_n is None else second_n
    second_p = inv_p if second_p is None else second_p
    for name, value, cls in (("s1", s1, Mos), ("s2", s2, TransmissionGate), ("s3", s3, TransmissionGate),
                             ("s4", s4, Mos), ("inv_n", inv_n, Mos), ("inv_p", inv_p, Mos),
                             ("second_n", second_n, Mos), ("second_p", second_p, Mos)):
        _kind(name, value, cls)
    s1.check("s1", tech.PFET_MIN_W, tech.PFET_MIN_L)
    s4.check("s4", tech.NFET_MIN_W, tech.NFET_MIN_L)
    s2.check("s2")
    s3.check("s3")
    driver.check(inv_n, inv_p, "inv_n", "inv_p")
    driver.check(second_n, second_p, "second_n", "second_p")
    return Parts(s1, s2, s3, s4, inv_n, inv_p, second_n, second_p)


# ---- circuit ------------------------------------------------------------------------------

def switch_circuit(name: str, s1: Mos, s2: TransmissionGate, s3: TransmissionGate, s4: Mos, inv_n: Mos,
                   inv_p: Mos, second_n: Mos | None = None, second_p: Mos | None = None) -> Circuit:
    r = parts(s1, s2, s3, s4, inv_n, inv_p, second_n, second_p)
    c = Circuit(name, list(PORTS))
    n, p = "nfet_01v8", "pfet_01v8"
    for ph in PHASES:
        c.devices += [
            _mos(f"M{ph}BN", n, r.inv_n, f"{ph}B", ph, "VSS", "VSS"),
            _mos(f"M{ph}BP", p, r.inv_p, f"{ph}B", ph, "VDD", "VDD"),
            _mos(f"M{ph}DN", n, r.second_n, f"{ph}D", f"{ph}B", "VSS", "VSS"),
            _mos(f"M{ph}DP", p, r.second_p, f"{ph}D", f"{ph}B", "VDD", "VDD"),
        ]
    c.devices += [
        _mos("MS1", p, r.s1, "CT", GATES["s1"], "VDD", "VDD"),
        _mos("MS2N", n, r.s2.n, "VMID", GATES["s2.n"], "CB", S2_BODY.n_body),
        _mos("MS2P", p, r.s2.p, "VMID", GATES["s2.p"], "CB", S2_BODY.p_well),
        _mos("MS3N", n, r.s3.n, "CT", GATES["s3.n"], "VMID", S3_BODY.n_body),
        _mos("MS3P", p, r.s3.p, "CT", GATES["s3.p"], "VMID", S3_BODY.p_well),
        _mos("MS4", n, r.s4, "CB", GATES["s4"], "VSS", "VSS"),
    ]
    return c


# ---- layout -------------------------------------------------------------------------------

def _via_stack(cell: Cell, xc: int, yc: int) -> None:
    """via1 and via2 on one spot with their met1 pad and met2 landing; a track is the met3."""
    tgate.via1(cell, xc, yc)
    cell.paint("m2", Rect(xc - LAND // 2, yc - LAND // 2, xc + LAND // 2, yc + LAND // 2))
    cell.paint("via2", Rect(xc - VIA2 // 2, yc - VIA2 // 2, xc + VIA2 // 2, yc + VIA2 // 2))


def _drop(cell: Cell, pad: Rect, y: int) -> int:
    """A met1 line from a gate contact's pad to y; returns its centre x."""
    xc = tech.mid(pad.x0, pad.x1)
    cell.paint("m1", Rect(pad.x0, min(pad.y0, y - VIA_PAD // 2), pad.x1, max(pad.y1, y + VIA_PAD // 2)))
    return xc


def _tap_strip(cell: Cell, tap: str, cut: str, x0: int, x1: int, y0: int, y1: int) -> None:
    """Tap from x0 to x1 with a row of licon and mcon on TAP_PITCH, li along it."""
    h, yc = mos.CT // 2, tech.mid(y0, y1)
    cell.paint(tap, Rect(x0, y0, x1, y1))
    count = (x1 - x0 - 2 * 120 - mos.CT) // TAP_PITCH + 1
    start = tech.mid(x0, x1 - (count - 1) * TAP_PITCH) - h
    cell.paint("li", Rect(start - mos.LI_EXT, yc - h, start + (count - 1) * TAP_PITCH + mos.CT + mos.LI_EXT, yc + h))
    for k in range(count):
        r = Rect(start + k * TAP_PITCH, yc - h, start + k * TAP_PITCH + mos.CT, yc + h)
        cell.paint(cut, r)
        cell.paint("mcon", r)


@dataclass(frozen=True)
class Row:
    cell: Cell
    tracks: dict[str, int]                  # y of each driven phase's met3 track
    gates: dict[str, tuple[int, int]]       # via stack of each switch gate ("s1", "s2.n", ...) on its track


def switch_cell(name: str, s1: Mos, s2: TransmissionGate, s3: TransmissionGate, s4: Mos, inv_n: Mos,
                inv_p: Mos, second_n: Mos | None = None, second_p: Mos | None = None) -> Cell:
    return row(name, s1, s2, s3, s4, inv_n, inv_p, second_n, second_p).cell


def row(name: str, s1: Mos, s2: TransmissionGate, s3: TransmissionGate, s4: Mos, inv_n: Mos, inv_p: Mos,
        second_n: Mos | None = None, second_p: Mos | None = None) -> Row:
    """The switch cell with the positions a test needs to follow each gate to its track."""
    r = parts(s1, s2, s3, s4, inv_n, inv_p, second_n, second_p)
    cell = Cell(name)
    nm = tech.nm

    # ---- x of the VDD side: two inverters a clock, then S1, under one n-well ----------------
    x_inv = {}
    x = FIRST_X
    for ph in PHASES:
        for net, n in ((f"{ph}B", r.inv_n), (f"{ph}D", r.second_n)):
            x_inv[net] = x
            x += mos.length(n) + DEVICE_GAP
    x_s1 = x
    well_x1 = x_s1 + mos.length(r.s1) + driver.PDIFF_NWELL

    # ---- S3, S2, S4 -------------------------------------------------------------------------
    ring_y = PTAP[1] + tgate.PTAP_NWELL
    tg3 = tgate.draw(cell, r.s3, well_x1 + NWELL_DNWELL - tgate.DNW_OUT, ring_y, *S3_NETS, S3_BODY)
    tg2 = tgate.draw(cell, r.s2, tg3.dnwell.x1 + DNWELL_SPACE - tgate.DNW_OUT, ring_y, *S2_NETS, S2_BODY)
    sw4 = mos.draw(cell, "n", r.s4, tg2.wells.x1 + S4_GAP, tg2.n.diff.y0, side="below", end="right")
    W = -(-(sw4.gate[0] + LAND // 2 + EDGE) // 10) * 10

    # ---- row height: the deep n-wells, or else the drivers and the tracks beside them --------
    max_n = max(nm(m.finger_w) for m in (r.inv_n, r.second_n))
    max_p = max(nm(m.finger_w) for m in (r.inv_p, r.second_p, r.s1))
    span = (len(TRACKS) - 1) * TRACK_PITCH
    p_top_gap = NTAP[0] + DIFF_TAP                  # top edge to the pFET strips
    track_top_gap = PAD_H + M2_SPACE + LAND // 2    # top edge to the highest track
    y_n_min = PH_Y[-1] + CLOCK_W                    # driver strips above the clock lines
    track_min = PH_Y[-1] + CLOCK_W // 2 + M2_SPACE + LAND // 2
    H = max(max(tg3.bar_a.y1, tg2.bar_a.y1) + M1_SPACE + RAIL,
            y_n_min + max_n + max(driver.GAP_MIN, mos.PAD + 2 * M1_SPACE) + max_p + p_top_gap,
            track_min + span + track_top_gap)

    # ---- VDD side: pFETs under the n-tap strip, nFETs low enough for the n-well and tracks ---
    y_p_top = H - p_top_gap
    well_y = min(y_p_top - nm(m.finger_w) for m in (r.inv_p, r.second_p, r.s1)) - driver.PDIFF_NWELL
    hi = min(y_p_top - VIA_PAD // 2, H - track_top_gap)
    y_n = min(well_y - driver.NDIFF_NWELL - max_n, hi - span - VIA_PAD // 2)
    # every input contact in the gap that all inverters share, for PHxB's met1 to the second one
    gate_y = tech.mid(y_n + max_n, y_p_top - max(nm(r.inv_p.finger_w), nm(r.second_p.finger_w)))
    inverters: dict[str, driver.Inverter] = {}
    for ph in PHASES:
        for net, n, p in ((f"{ph}B", r.inv_n, r.inv_p), (f"{ph}D", r.second_n, r.second_p)):
            inverters[net] = driver.draw(cell, n, p, x_inv[net], y_n, y_p_top, gate_y)
    sw1 = mos.draw(cell, "p", r.s1, x_s1, y_p_top - nm(r.s1.finger_w), side="below", end="left")
    vdd_well = cell.paint("nwell", Rect(0, well_y, well_x1, H))

    # ---- rails and taps ---------------------------------------------------------------------
    vss = cell.paint("m1", Rect(0, 0, W, RAIL))
    vdd = cell.paint("m1", Rect(0, H - RAIL, W, H))
    _tap_strip(cell, "ptap", "ptapc", PSDM_ENC, W - PSDM_ENC, *PTAP)
    _tap_strip(cell, "ntap", "ntapc", NWELL_TAP, vdd_well.x1 - NWELL_TAP, H - NTAP[0], H - NTAP[1])
    for inv in inverters.values():
        for line in inv.n.columns("s"):
            cell.paint("m1", Rect(line.x0, 0, line.x1, line.y1))
        for line in inv.p.columns("s"):
            cell.paint("m1", Rect(line.x0, line.y0, line.x1, H))
    for line in sw1.columns("s"):
        cell.paint("m1", Rect(line.x0, line.y0, line.x1, H))
    for line in sw4.columns("s"):
        cell.paint("m1", Rect(line.x0, 0, line.x1, line.y1))

    # ---- clock inputs and driver chains -----------------------------------------------------
    lines = {}
    for ph, y in zip(PHASES, PH_Y):
        first = inverters[f"{ph}B"]
        xc = _drop(cell, first.gate, y)
        tgate.via1(cell, xc, y)
        lines[ph] = cell.paint("m2", Rect(0, y - CLOCK_W // 2, xc + VIA1 // 2 + 30, y + CLOCK_W // 2))
        second = inverters[f"{ph}D"]
        cell.paint("m1", Rect(first.out[-1].x0, second.gate.y0, second.gate.x1, second.gate.y1))

    # ---- driven phases: met3 tracks, a via stack at each driver output and gate -------------
    lo = max(y_n + VIA_PAD // 2, track_min)
    y0 = (lo + (hi - lo - span) // 2) // tech.GRID * tech.GRID
    track_y = {net: y0 + k * TRACK_PITCH for k, net in enumerate(TRACKS)}
    for net, inv in inverters.items():
        _via_stack(cell, tech.mid(inv.out[0].x0, inv.out[0].x1), track_y[net])
    gates = {"s1": (sw1.gate, GATES["s1"]), "s3.n": (tg3.n.gate, GATES["s3.n"]),
             "s3.p": (tg3.p.gate, GATES["s3.p"]), "s2.n": (tg2.n.gate, GATES["s2.n"]),
             "s2.p": (tg2.p.gate, GATES["s2.p"]), "s4": (sw4.gate, GATES["s4"])}
    stacks = {}
    for switch, ((xc, yc), net) in gates.items():
        pad = Rect(xc - mos.PAD // 2, yc - mos.PAD // 2, xc + mos.PAD // 2, yc + mos.PAD // 2)
        stacks[switch] = (_drop(cell, pad, track_y[net]), track_y[net])
        _via_stack(cell, *stacks[switch])
    x_lo = tech.mid(inverters["PH1B"].out[0].x0, inverters["PH1B"].out[0].x1) - LAND
    x_hi = sw4.gate[0] + LAND
    for net, y in track_y.items():
        track = cell.paint("m3", Rect(x_lo, y - TRACK_W // 2, x_hi, y + TRACK_W // 2))
        cell.label(net, "m3", track)

    # ---- terminals: met2 pads along the top edge ---------------------------------------------
    pad_y0 = H - PAD_H
    via_y = H - RAIL - M1_SPACE - VIA_PAD // 2

    def rise(drains: list[Rect]) -> list[int]:
        """A single-MOS switch's drain lines up to via1s under the pad row."""
        xs = []
        for line in drains:
            cell.paint("m1", Rect(line.x0, line.y0, line.x1, via_y + VIA_PAD // 2))
            xs.append(tech.mid(line.x0, line.x1))
            tgate.via1(cell, xs[-1], via_y)
        return xs

    def bar_a_riser(tg: tgate.Tgate) -> Rect:
        """Terminal a of a gate: via1s from the left end of its met1 bar, a met2 riser to the pads."""
        x0 = tg.n.lines[0].x0
        cell.paint("via1", Rect(x0 + 30, tg.bar_a.y0 + 70, x0 + RISER_W - 30, tg.bar_a.y1 - 70))
        return cell.paint("m2", Rect(x0, tg.bar_a.y0, x0 + RISER_W, pad_y0))

    def bar_b_riser(tg: tgate.Tgate) -> Rect:
        """Terminal b of a gate: a met2 riser from the right end of its met2 bar."""
        return cell.paint("m2", Rect(tg.bar_b.x1 - RISER_W, tg.bar_b.y0, tg.bar_b.x1, pad_y0))

    ct_x = rise(sw1.columns("d"))
    cb_x = rise(sw4.columns("d"))
    s3_a, s3_b = bar_a_riser(tg3), bar_b_riser(tg3)
    s2_a, s2_b = bar_a_riser(tg2), bar_b_riser(tg2)
    h = RISER_W // 2
    pads = {
        "CT": Rect(ct_x[0] - h, pad_y0, s3_a.x1, H),
        "VMID": Rect(s3_b.x0, pad_y0, s2_a.x1, H),
        "CB": Rect(s2_b.x0, pad_y0, cb_x[-1] + h, H),
    }
    for pad in pads.values():
        cell.paint("m2", pad)

    # ---- ports, in the circuit's order -------------------------------------------------------
    rects = dict(pads, PH1=lines["PH1"], PH2=lines["PH2"], VDD=vdd, VSS=vss)
    layers = {"CT": "m2", "CB": "m2", "VMID": "m2", "PH1": "m2", "PH2": "m2", "VDD": "m1", "VSS": "m1"}
    for k, (port, _) in enumerate(PORTS, start=1):
        cell.label(port, layers[port], rects[port], port=k)
    return Row(cell, track_y, stacks)
