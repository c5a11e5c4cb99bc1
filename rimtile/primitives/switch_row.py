"""The reference-switch cell of one DAC element: two transmission gates and their
break-before-make driver in one row tile under the array.

rimtile.blocks.scdac.switch_circuit is the circuit that LVS holds this drawing to: TGP (BOT to
VREFP), TGN (BOT to VREFN) and the driver.

The cell is one CMOS row: the nMOS band above the VSS rail at the bottom edge, the pMOS band
below the VDD rail at the top edge, one n-well over the whole pMOS band and its n-tap strip.
Left to right:
  - the TGP driver as shared-poly CMOS gate columns: NAND2(PH2, D) -> ENPB, INV -> ENP;
  - the reference switches: one nMOS strip and one pMOS strip over the same columns,
    VREFP | TGP gate | BOT | TGN gate | VREFN (more fingers alternate outwards from the
    shared BOT column), so TGP and TGN are mirror images about BOT; each column is one met1
    line over both strips, and the BOT columns meet in a met1 bar above the pMOS strip, which
    a met2 stub takes to the top edge (the short, wide route to the array);
  - the TGN driver: INV ENN -> ENNB, NAND2(PH1B, D) -> ENN, INV PH1 -> PH1B.
Each driver inverter's gate poly goes on past its band as the gate of the switch half it
drives (ENPB over the top of the pMOS strip, ENN under the nMOS strip); the other two switch
gates (ENP, ENNB) are contacted in the gap between the bands.
Lines across the full width, so that neighbours abut into shared lines: VREFP and VREFN on
met2 over the gap, PH2 and PH1 on met2 above the VSS rail, VDD and VSS rails on met1. D comes
in on a met2 stub at the bottom edge. Tap strips under both rails (VSS is the only net on the
substrate). All lengths are integer nm on the kit's 5 nm grid.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import tech
from ..magic.tcl import Cell, Rect
from .params import Driver, Mos, TransmissionGate

# Rule values (nm); the names are the kit's rules.
CT = tech.LICON             # licon square (licon.1)
CT_GATE = 55                # licon to gate (licon.11)
POLY_DIFF = 75              # poly to diffusion (poly.4)
DIFF_ENC = 60               # diffusion around licon, strip ends and sides (licon.5c)
DIFF_ENC_MIN = 40           # diffusion around licon where a narrower finger continues (licon.5a)
CT_GATE_STEP = DIFF_ENC_MIN + POLY_DIFF  # licon to gate where the finger across the contact is wider
DIFF_SPACE = 270            # diff/tap.3
BREAK = DIFF_ENC + DIFF_SPACE + DIFF_ENC    # contact edge to contact edge across a diffusion break
EDGE = 180                  # cell edge to diffusion: n-well around p-diffusion (diff/tap.8);
                            # abutted cells then keep diff/tap.3 too
ENDCAP = 130                # poly past diffusion (poly.8)
LI_EXT = 80                 # li past licon on two opposite sides (li.5)
PC_ENC, PC_ENC_DIR = 50, 80  # poly around a poly licon (licon.8, licon.8a)
M1_PAD_W, M1_PAD_H = 260, 340   # met1 pad of an mcon + via1 stack (m1.4/m1.5, via.4a/via.5a)
VIA1 = tech.VIA1
VIA1_END = 75 + 85 + 10      # met2 line end past a via1 cut's centre (m2.5: 0.085 past the 0.15 cut)
RAIL = 480                  # VDD and VSS rail height
TRACK = 500                 # pitch of the met2 clock and data tracks above the VSS rail
GAP = 1140                  # nMOS band top to pMOS band bottom: two staggered poly contacts
TAP_PITCH = 360             # tap contacts (licon.2; mcon.2 on the same pitch)
TAP_CT_END = 120            # tap beyond a tap licon in one direction (licon.7)
NWELL_TAP = 180             # n-well around n-tap (diff/tap.10)
PSDM_ENC = 135              # p-tap strip inset: Magic's psdm (0.125 around p-tap) stays inside
                            # the cell, and abutted strips keep diff/tap.3 (0.27)
PTAP_Y0 = 125               # p-tap strip bottom: its psdm starts at the cell's bottom edge
CLOCK_W = 300               # PH1, PH2 and D met2 lines
REF_W = 400                 # VREFP and VREFN met2 lines
BOT_STUB_W = 500            # BOT met2 stub to the top edge
WELL_ABOVE_N = 570          # nMOS band top to the n-well edge (diff/tap.9 0.34, diff/tap.8 0.18)

PORTS = ("BOT", "VREFP", "VREFN", "D", "PH1", "PH2", "VDD", "VSS")


_nm, _mid = tech.nm, tech.mid


@dataclass(frozen=True)
class Col:
    """One column of the row: a contact column or a gate, as an x range."""
    x0: int
    x1: int

    @property
    def c(self) -> int:
        return _mid(self.x0, self.x1)

    def moved(self, dx: int) -> "Col":
        return Col(self.x0 + dx, self.x1 + dx)


@dataclass(frozen=True)
class Node:
    """A source/drain node of a finger chain: its x range and net (None: not contacted)."""
    x0: int
    x1: int
    net: str | None


@dataclass(frozen=True)
class Finger:
    """One gate finger of a chain: its column, width and length (nm)."""
    col: Col
    w: int
    l: int


@dataclass(frozen=True)
class Band:
    """The nMOS band (diffusions hang down from edge) or the pMOS band (they stand up on it)."""
    kind: str               # "n" or "p"
    edge: int               # y of the edge all diffusions of the band share (the gap side)

    @property
    def diff(self) -> str:
        return "ndiff" if self.kind == "n" else "pdiff"

    @property
    def cont(self) -> str:
        return "ndc" if self.kind == "n" else "pdc"

    def span(self, w: int, inset: int = 0) -> tuple[int, int]:
        """y range of a diffusion of width w, shrunk by inset on both sides."""
        if self.kind == "n":
            return self.edge - w + inset, self.edge - inset
        return self.edge + inset, self.edge + w - inset


class Chain:
    """A MOS chain: fingers in a row sharing their source/drain diffusion, like
    S | G | D | G | S. Draws the diffusion, each gate over it with its end caps, and a licon
    column with li at every contacted node. Chain.contacts[net] lists the contact areas."""

    def __init__(self, cell: Cell, band: Band, nodes: list[Node], fingers: list[Finger]):
        if len(nodes) != len(fingers) + 1:
            raise ValueError("a chain has one node more than fingers")
        self.band, self.nodes, self.fingers = band, nodes, fingers
        self.contacts: dict[str, list[Rect]] = {}
        self.li: dict[str, list[Rect]] = {}
        for i, f in enumerate(fingers):
            left, right = nodes[i], nodes[i + 1]
            wl = fingers[i - 1].w if i > 0 else None
            wr = fingers[i + 1].w if i + 1 < len(fingers) else None
            x0 = self._end(left, f.w, wl, side=-1)
            x1 = self._end(right, f.w, wr, side=+1)
            y0, y1 = band.span(f.w)
            cell.paint(band.diff, Rect(x0, y0, x1, y1))
        for i, f in enumerate(fingers):
            off = (f.col.x1 - f.col.x0 - f.l) // 2 // tech.GRID * tech.GRID
            y0, y1 = band.span(f.w)
            cell.paint("poly", Rect(f.col.x0 + off, y0 - ENDCAP, f.col.x0 + off + f.l, y1 + ENDCAP))
        for i, n in enumerate(nodes):
            if n.net is None:
                continue
            w = max(f.w for f in fingers[max(0, i - 1):i + 1])
            y0, y1 = band.span(w, DIFF_ENC)
            ct = cell.paint(band.cont, Rect(n.x0, y0, n.x1, y1))
            li = cell.paint("li", Rect(n.x0, y0 - LI_EXT, n.x1, y1 + LI_EXT))
            self.contacts.setdefault(n.net, []).append(ct)
            self.li.setdefault(n.net, []).append(li)

    @staticmethod
    def _end(node: Node, w: int, w_other: int | None, side: int) -> int:
        """x where a finger's diffusion ends at `node` (side -1: its left node)."""
        if w_other is None:                         # chain end
            return node.x0 - DIFF_ENC if side < 0 else node.x1 + DIFF_ENC
        if w > w_other:                             # the wider finger covers the contact
            return node.x0 - DIFF_ENC_MIN if side < 0 else node.x1 + DIFF_ENC_MIN
        return _mid(node.x0, node.x1)               # equal or narrower: meet in the middle


def _finger(col: Col, m: Mos) -> Finger:
    return Finger(col, _nm(m.finger_w), _nm(m.l))


def _one_finger(name: str, m: Mos) -> None:
    if m.fingers != 1:
        raise NotImplementedError(f"{name}: the driver is drawn with one finger per device, got {m.fingers}")


class SwitchGeometry:
    """Coordinates of the switch cell from its gates, its driver and the row's pitch (nm)."""

    def __init__(self, tgp: TransmissionGate, tgn: TransmissionGate, drv: Driver, pitch: int):
        for name in ("inv_n", "inv_p", "nand_n", "nand_p"):
            _one_finger(f"driver.{name}", getattr(drv, name))
        l_nand = max(_nm(drv.nand_n.l), _nm(drv.nand_p.l))
        l_inv = max(_nm(drv.inv_n.l), _nm(drv.inv_p.l))
        l_tgp = max(_nm(tgp.n.l), _nm(tgp.p.l))
        l_tgn = max(_nm(tgn.n.l), _nm(tgn.p.l))
        self.tgp_nf = max(tgp.n.fingers, tgp.p.fingers)   # columns left of the BOT column
        self.tgn_nf = max(tgn.n.fingers, tgn.p.fingers)   # columns right of it

        # ---- x: one sequence of contact columns (c) and gates (g), left to right -------------
        def wid(*ms: Mos) -> tuple[int, ...]:
            return tuple(_nm(m.finger_w) for m in ms)
        w_nand, w_inv = wid(drv.nand_n, drv.nand_p), wid(drv.inv_n, drv.inv_p)
        w_tgp, w_tgn = wid(tgp.n, tgp.p), wid(tgn.n, tgn.p)
        seq: list[tuple[str, str, int, tuple[int, ...]]] = [
            ("c", "P.c0", 0, ()), ("g", "P.g0", l_nand, w_nand), ("c", "P.c1", 0, ()),
            ("g", "P.g1", l_nand, w_nand), ("c", "P.c2", 0, ()), ("g", "P.g2", l_inv, w_inv),
            ("c", "P.c3", 0, ())]
        nt = self.tgp_nf + self.tgn_nf
        for k in range(nt + 1):
            seq.append(("c", f"T.c{k}", 0, ()))
            if k < nt:
                seq.append(("g", f"T.g{k}", l_tgp if k < self.tgp_nf else l_tgn,
                            w_tgp if k < self.tgp_nf else w_tgn))
        seq += [("c", "N.c3", 0, ()), ("g", "N.g2", l_inv, w_inv), ("c", "N.c2", 0, ()),
                ("g", "N.g1", l_nand, w_nand), ("c", "N.c1", 0, ()), ("g", "N.g0", l_nand, w_nand),
                ("c", "N.c0", 0, ()), ("c", "N.cV", 0, ()), ("g", "N.gI", l_inv, w_inv),
                ("c", "N.cE", 0, ())]

        def step(i: int, direction: int) -> bool:
            """Whether gate i's nearest gate across the contacts on one side has other widths:
            the wider finger's diffusion then ends DIFF_ENC_MIN past the contact, and this
            gate's poly must keep POLY_DIFF from it."""
            j = i + direction
            while 0 <= j < len(seq) and seq[j][0] == "c":
                j += direction
            return 0 <= j < len(seq) and seq[j][3] != seq[i][3]

        x, prev = EDGE + DIFF_ENC, None
        cols: dict[str, Col] = {}
        for i, (kind, name, l, _) in enumerate(seq):
            if kind == "c":
                if prev == "c":
                    x += BREAK
                elif prev == "g":
                    x += CT_GATE_STEP if step(i - 1, +1) else CT_GATE
                cols[name] = Col(x, x + CT)
                x += CT
            else:
                x += CT_GATE_STEP if step(i, -1) else CT_GATE
                cols[name] = Col(x, x + l)
                x += l
            prev = kind
        content = x + DIFF_ENC + EDGE
        # The array's pitch when the switch fits in it (the default design's drawing is 6.80 um
        # of the 7.5 um pitch, too little room for a second finger of each switch); otherwise
        # as wide as the drawing needs.
        self.width = max(pitch, -(-content // 10) * 10)
        dx = (self.width - content) // 2 // tech.GRID * tech.GRID
        self.cols = {k: v.moved(dx) for k, v in cols.items()}
        self.bot_col = self.cols[f"T.c{self.tgp_nf}"]

        # ---- y: rails, tracks, bands ------------------------------------------------------
        self.y_d = RAIL + 140 + M1_PAD_H // 2          # D track (m1 pads clear the VSS rail)
        self.y_ph2 = self.y_d + TRACK
        self.y_ph1 = self.y_ph2 + TRACK                 # also the row of the ENN poly contact
        low = self.y_ph1 + CT // 2 + 190                # lowest diffusion edge (licon.14)
        wn = max(_nm(m.finger_w) for m in (tgp.n, tgn.n, drv.inv_n, drv.nand_n))
        wp = max(_nm(m.finger_w) for m in (tgp.p, tgn.p, drv.inv_p, drv.nand_p))
        self.n_top = low + wn
        self.p_bot = self.n_top + GAP
        self.p_top = self.p_bot + wp
        self.n = Band("n", self.n_top)
        self.p = Band("p", self.p_bot)
        self.y_enp = self.n_top + 190 + CT // 2         # ENP poly contact over the nMOS strip
        self.y_ennb = self.p_bot - 235 - CT // 2        # ENNB poly contact under the pMOS strip
        self.y_top = self.p_top + 235 + CT // 2         # ENPB and PH1B poly contacts
        self.y_vrefp = self.n_top + 100 + REF_W // 2
        self.y_vrefn = self.y_vrefp + REF_W + 140
        self.bot_bar = (self.p_top + 150, self.p_top + 550)
        self.height = self.p_top + 1170
        self.well_y0 = self.n_top + WELL_ABOVE_N

    def col(self, name: str) -> Col:
        return self.cols[name]

    def tg_net(self, k: int) -> str:
        """Net of switch column k: BOT at the centre, alternating with VREFP (left), VREFN (right)."""
        off = k - self.tgp_nf
        if off % 2 == 0:
            return "BOT"
        return "VREFP" if off < 0 else "VREFN"


# ---- small drawing helpers ---------------------------------------------------------------

def _poly_contact(cell: Cell, x: int, y: int, li_horizontal: bool = True) -> Rect:
    """A poly licon centred at (x, y): poly pad, licon and its li; returns the li."""
    h = CT // 2
    cell.paint("poly", Rect(x - h - PC_ENC, y - h - PC_ENC_DIR, x + h + PC_ENC, y + h + PC_ENC_DIR))
    cell.paint("pc", Rect(x - h, y - h, x + h, y + h))
    if li_horizontal:
        return cell.paint("li", Rect(x - h - LI_EXT, y - h, x + h + LI_EXT, y + h))
    return cell.paint("li", Rect(x - h, y - h - LI_EXT, x + h, y + h + LI_EXT))


def _via_stack(cell: Cell, x: int, y: int) -> None:
    """mcon on li, met1 pad, via1 up to met2, centred at (x, y)."""
    h = CT // 2
    cell.paint("li", Rect(x - h, y - h, x + h, y + h))
    cell.paint("mcon", Rect(x - h, y - h, x + h, y + h))
    cell.paint("m1", Rect(x - M1_PAD_W // 2, y - M1_PAD_H // 2, x + M1_PAD_W // 2, y + M1_PAD_H // 2))
    v = VIA1 // 2
    cell.paint("via1", Rect(x - v, y - v, x + v, y + v))


def _via1(cell: Cell, x: int, y: int) -> None:
    """via1 on a met1 line, with the met1 widened to hold it."""
    v = VIA1 // 2
    cell.paint("via1", Rect(x - v, y - v, x + v, y + v))
    cell.paint("m1", Rect(x - v, y - v - 30, x + v, y + v + 30))


def _mcon_m1(cell: Cell, ct: Rect, y0: int, y1: int) -> Rect:
    """mcon over a contact column's area and a met1 line over it from y0 to y1."""
    cell.paint("mcon", ct)
    return cell.paint("m1", Rect(ct.x0 - 30, min(y0, ct.y0 - 60), ct.x1 + 30, max(y1, ct.y1 + 60)))


def _li(cell: Cell, x0: int, y0: int, x1: int, y1: int) -> Rect:
    return cell.paint("li", Rect(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def _li_wire(cell: Cell, pts: list[tuple[int, int]]) -> None:
    """A Manhattan li wire, 170 nm wide, through the given centre points."""
    h = CT // 2
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        _li(cell, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


def _gate_line(cell: Cell, col: Col, l: int, y0: int, y1: int) -> None:
    """A poly line of length l centred in a gate column, from y0 to y1."""
    off = (col.x1 - col.x0 - l) // 2 // tech.GRID * tech.GRID
    cell.paint("poly", Rect(col.x0 + off, min(y0, y1), col.x0 + off + l, max(y0, y1)))


def _tap_strip(cell: Cell, g: SwitchGeometry, tap: str, tapc: str, y0: int, y1: int, yc: int,
               inset: int = 0) -> None:
    """Tap diffusion across the cell (less `inset` at both ends), licons with li and mcon on
    TAP_PITCH, centred at yc; the end licons keep TAP_CT_END of tap beyond them."""
    W, h = g.width, CT // 2
    cell.paint(tap, Rect(inset, y0, W - inset, y1))
    cell.paint("li", Rect(0, yc - h, W, yc + h))
    n = (W - 2 * (inset + TAP_CT_END) - CT) // TAP_PITCH + 1
    x = _mid(0, W - (n - 1) * TAP_PITCH) - h
    for k in range(n):
        r = Rect(x + k * TAP_PITCH, yc - h, x + k * TAP_PITCH + CT, yc + h)
        cell.paint(tapc, r)
        cell.paint("mcon", r)


# ---- the cell -----------------------------------------------------------------------------

def switch_cell(name: str, tgp: TransmissionGate, tgn: TransmissionGate, drv: Driver, pitch: int) -> Cell:
    g = SwitchGeometry(tgp, tgn, drv, pitch)
    cell = Cell(name)
    c = g.col
    W, H = g.width, g.height
    n, p = g.n, g.p

    # ---- devices ---------------------------------------------------------------------------
    def node(name: str, net: str | None) -> Node:
        return Node(c(name).x0, c(name).x1, net)

    chains = {
        "Pn": Chain(cell, n, [node("P.c0", "ENPB"), node("P.c1", None), node("P.c2", "VSS"), node("P.c3", "ENP")],
                    [_finger(c("P.g0"), drv.nand_n), _finger(c("P.g1"), drv.nand_n), _finger(c("P.g2"), drv.inv_n)]),
        "Pp": Chain(cell, p, [node("P.c0", "VDD"), node("P.c1", "ENPB"), node("P.c2", "VDD"), node("P.c3", "ENP")],
                    [_finger(c("P.g0"), drv.nand_p), _finger(c("P.g1"), drv.nand_p), _finger(c("P.g2"), drv.inv_p)]),
        "Nn": Chain(cell, n, [node("N.c3", "ENNB"), node("N.c2", "VSS"), node("N.c1", None), node("N.c0", "ENN")],
                    [_finger(c("N.g2"), drv.inv_n), _finger(c("N.g1"), drv.nand_n), _finger(c("N.g0"), drv.nand_n)]),
        "In": Chain(cell, n, [node("N.cV", "VSS"), node("N.cE", "PH1B")], [_finger(c("N.gI"), drv.inv_n)]),
        "Np": Chain(cell, p, [node("N.c3", "ENNB"), node("N.c2", "VDD"), node("N.c1", "ENN"),
                              Node(c("N.c0").x0, c("N.cV").x1, "VDD"), node("N.cE", "PH1B")],
                    [_finger(c("N.g2"), drv.inv_p), _finger(c("N.g1"), drv.nand_p), _finger(c("N.g0"), drv.nand_p),
                     _finger(c("N.gI"), drv.inv_p)]),
    }
    # the switches: in each band the fingers present in that band, from the shared BOT column out
    tg_fingers = {}
    for band, mp, mn in ((n, tgp.n, tgn.n), (p, tgp.p, tgn.p)):
        k0, k1 = g.tgp_nf - mp.fingers, g.tgp_nf + mn.fingers
        nodes = [node(f"T.c{k}", g.tg_net(k)) for k in range(k0, k1 + 1)]
        fingers = [_finger(c(f"T.g{k}"), mp if k < g.tgp_nf else mn) for k in range(k0, k1)]
        chains["T" + band.kind] = Chain(cell, band, nodes, fingers)
        tg_fingers[band.kind] = (fingers[:mp.fingers], fingers[mp.fingers:])

    # ---- driver gate columns: shared poly through the gap ------------------------------------
    mid = n.edge + GAP // 2
    for name, mn_, mp_ in (("P.g0", drv.nand_n, drv.nand_p), ("P.g1", drv.nand_n, drv.nand_p),
                           ("P.g2", drv.inv_n, drv.inv_p), ("N.g2", drv.inv_n, drv.inv_p),
                           ("N.g1", drv.nand_n, drv.nand_p), ("N.g0", drv.nand_n, drv.nand_p),
                           ("N.gI", drv.inv_n, drv.inv_p)):
        _gate_line(cell, c(name), _nm(mn_.l), n.edge, mid)
        _gate_line(cell, c(name), _nm(mp_.l), mid, p.edge)

    def gate_to(name: str, m: Mos, band: Band, y: int) -> None:
        """Carry a gate column's poly from its band out to y (a poly contact there)."""
        y_edge = band.span(_nm(m.finger_w))[0 if band.kind == "n" else 1]
        _gate_line(cell, c(name), _nm(m.l), y_edge, y)

    # ---- inputs: poly contacts on the tracks above the VSS rail, stacks to met2 -------------
    gate_to("P.g0", drv.nand_n, n, g.y_ph2)
    _poly_contact(cell, c("P.g0").c, g.y_ph2, li_horizontal=False)
    _via_stack(cell, c("P.g0").c, g.y_ph2)                             # PH2
    for gname, vname in (("P.g1", "P.c1"), ("N.g1", "N.c1")):          # D, both NAND2 B inputs
        gate_to(gname, drv.nand_n, n, g.y_d)
        _poly_contact(cell, c(gname).c, g.y_d)
        _li_wire(cell, [(c(gname).c, g.y_d), (c(vname).c, g.y_d)])
        _via_stack(cell, c(vname).c, g.y_d)
    gate_to("N.gI", drv.inv_n, n, g.y_ph1)                             # PH1
    _poly_contact(cell, c("N.gI").c, g.y_ph1)
    _li_wire(cell, [(c("N.gI").c, g.y_ph1), (c("N.cE").c, g.y_ph1)])
    _via_stack(cell, c("N.cE").c, g.y_ph1)

    # ---- driver outputs through the gap (li) -----------------------------------------------
    def ct_y(chain: str, net: str, which: int = 0) -> tuple[int, int]:
        r = chains[chain].li[net][which]
        return r.y0, r.y1

    y_jog = g.y_enp
    for cn, nn, pn, net in (("P.c0", "Pn", "Pp", "ENPB"), ("N.c0", "Nn", "Np", "ENN")):
        # NAND2 output: nMOS drain (c0) and pMOS drain (c1) joined by an li jog in the gap
        pc1 = "P.c1" if net == "ENPB" else "N.c1"
        _li_wire(cell, [(c(cn).c, ct_y(nn, net)[1] - 100), (c(cn).c, y_jog), (c(pc1).c, y_jog),
                        (c(pc1).c, ct_y(pn, net)[0] + 100)])
    for col, nn, pn, net in (("P.c3", "Pn", "Pp", "ENP"), ("N.c3", "Nn", "Np", "ENNB"), ("N.cE", "In", "Np", "PH1B")):
        _li(cell, c(col).x0, ct_y(nn, net)[1] - 100, c(col).x1, ct_y(pn, net)[0] + 100)

    # ENP: poly contact over the TGP nMOS gates, li to the ENP column
    left_n, right_n = tg_fingers["n"]
    left_p, right_p = tg_fingers["p"]
    for f in left_n:
        _gate_line(cell, f.col, f.l, n.edge, g.y_enp)
    lx = left_n[0].col
    cell.paint("poly", Rect(lx.x0, g.y_enp - 75, left_n[-1].col.x1, g.y_enp + 75))
    _poly_contact(cell, lx.c, g.y_enp)
    _li_wire(cell, [(c("P.c3").c, g.y_enp), (lx.c, g.y_enp)])
    # ENNB: poly contact under the TGN pMOS gates, li to the ENNB column
    for f in right_p:
        _gate_line(cell, f.col, f.l, p.edge, g.y_ennb)
    rx = right_p[-1].col
    cell.paint("poly", Rect(right_p[0].col.x0, g.y_ennb - 75, rx.x1, g.y_ennb + 75))
    _poly_contact(cell, rx.c, g.y_ennb)
    _li_wire(cell, [(rx.c, g.y_ennb), (c("N.c3").c, g.y_ennb)])

    # ENPB: the ENP inverter's gate goes on over the pMOS band into the TGP pMOS gates
    gate_to("P.g2", drv.inv_p, p, g.y_top)
    _poly_contact(cell, c("P.g2").c, g.y_top)
    for f in left_p:
        _gate_line(cell, f.col, f.l, p.span(f.w)[1], g.y_top)
    cell.paint("poly", Rect(c("P.g2").x0, g.y_top - 75, left_p[-1].col.x1, g.y_top + 75))
    _li_wire(cell, [(c("P.c1").c, ct_y("Pp", "ENPB")[1] - 100), (c("P.c1").c, g.y_top), (c("P.g2").c, g.y_top)])
    # ENN: the ENNB inverter's gate goes on under the nMOS band into the TGN nMOS gates
    gate_to("N.g2", drv.inv_n, n, g.y_ph1)
    _poly_contact(cell, c("N.g2").c, g.y_ph1)
    for f in right_n:
        _gate_line(cell, f.col, f.l, n.span(f.w)[0], g.y_ph1)
    cell.paint("poly", Rect(right_n[0].col.x0, g.y_ph1 - 75, c("N.g2").x1, g.y_ph1 + 75))
    _li_wire(cell, [(c("N.c0").c, ct_y("Nn", "ENN")[0] + 100), (c("N.c0").c, g.y_ph1), (c("N.g2").c, g.y_ph1)])
    # PH1B: the PH1 inverter's output to the NAND2's A gate, over the pMOS band
    gate_to("N.g0", drv.nand_p, p, g.y_top)
    _poly_contact(cell, c("N.g0").c, g.y_top)
    _li_wire(cell, [(c("N.cE").c, ct_y("Np", "PH1B")[1] - 100), (c("N.cE").c, g.y_top), (c("N.g0").c, g.y_top)])

    # ---- supplies ----------------------------------------------------------------------------
    _tap_strip(cell, g, "ptap", "ptapc", PTAP_Y0, 385, _mid(PTAP_Y0, 385), inset=PSDM_ENC)
    cell.paint("m1", Rect(0, 0, W, RAIL))
    _tap_strip(cell, g, "ntap", "ntapc", H - 470, H - 180, H - 325, inset=NWELL_TAP)
    cell.paint("m1", Rect(0, H - RAIL, W, H))
    cell.paint("nwell", Rect(0, g.well_y0, W, H))
    for chain in ("Pn", "Nn", "In"):
        for ct in chains[chain].contacts.get("VSS", []):
            _mcon_m1(cell, ct, RAIL // 2, ct.y1)
    for chain in ("Pp", "Np"):
        for ct in chains[chain].contacts.get("VDD", []):
            _mcon_m1(cell, ct, ct.y0, H - RAIL // 2)

    # ---- switch columns: one met1 line per column over both strips ---------------------------
    nt = g.tgp_nf + g.tgn_nf
    refs = {"VREFP": g.y_vrefp, "VREFN": g.y_vrefn}
    for k in range(nt + 1):
        col, net = c(f"T.c{k}"), g.tg_net(k)
        cts = [r for b in ("n", "p") for r in chains["T" + b].contacts.get(net, [])
               if r.x0 == col.x0]
        for r in cts:
            cell.paint("mcon", r)
        y0 = min([r.y0 for r in cts] + [n.edge]) - 60
        y1 = max([r.y1 for r in cts] + [p.edge]) + 60
        if net == "BOT":
            y1 = g.bot_bar[1]
        cell.paint("m1", Rect(col.x0 - 30, y0, col.x1 + 30, y1))
        if net in refs:
            _via1(cell, col.c, refs[net])
    first, last = c("T.c0"), c(f"T.c{nt}")
    bar = cell.paint("m1", Rect(first.x0 - 30, g.bot_bar[0], last.x1 + 30, g.bot_bar[1]))
    bx, by = g.bot_col.c, _mid(*g.bot_bar)
    _via1(cell, bx, by)
    stub = cell.paint("m2", Rect(bx - BOT_STUB_W // 2, by - VIA1 // 2 - 30, bx + BOT_STUB_W // 2, H))

    # ---- met2 lines ---------------------------------------------------------------------------
    def line(y: int, w: int, x0: int = 0, x1: int | None = None) -> Rect:
        return cell.paint("m2", Rect(x0, y - w // 2, W if x1 is None else x1, y + w // 2))

    vrefp = line(g.y_vrefp, REF_W)
    vrefn = line(g.y_vrefn, REF_W)
    ph2 = line(g.y_ph2, CLOCK_W)
    ph1 = line(g.y_ph1, CLOCK_W)
    d_line = line(g.y_d, CLOCK_W, c("P.c1").c - VIA1_END, c("N.c1").c + VIA1_END)
    d_stub = cell.paint("m2", Rect(bx - CLOCK_W // 2, 0, bx + CLOCK_W // 2, d_line.y1))

    # ---- ports, in the circuit's order -------------------------------------------------------
    rects = {
        "BOT": Rect(stub.x0, H - RAIL, stub.x1, H),
        "VREFP": vrefp, "VREFN": vrefn,
        "D": Rect(d_stub.x0, 0, d_stub.x1, RAIL),
        "PH1": ph1, "PH2": ph2,
        "VDD": Rect(0, H - RAIL, W, H), "VSS": Rect(0, 0, W, RAIL),
    }
    layers = {"BOT": "m2", "VREFP": "m2", "VREFN": "m2", "D": "m2", "PH1": "m2", "PH2": "m2",
              "VDD": "m1", "VSS": "m1"}
    for k, name in enumerate(PORTS, start=1):
        cell.label(name, layers[name], rects[name], port=k)
    return cell
