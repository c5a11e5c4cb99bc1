"""The cells of a DAC slice (scdac9), composed of the primitives.

The array cell is the unit array with its BOT routes, guard ring and a VSS mesh from the
shield to the ring; the slice is the array, a row of switch cells under it, the matched
routes between them, VSS straps from the guard ring to the row's VSS rail, and the ports.
The circuits below are what the schematics draw and what LVS holds the layouts to; they and
the layout generators both read the Description and neither reads the other.
"""
from __future__ import annotations

from .. import tech
from ..circuit import Circuit, Device, _fmt, _mos
from ..description import Description
from ..magic.tcl import Cell, Rect
from ..primitives import cap_array, guard_ring, switch_row as switch, unit_cap
from ..primitives.cap_array import ArrayGeometry

PIN_MEANING = {
    "TOP": "summing node, to the integrator's virtual ground, whose switch must open before PH2 starts "
           "to fall at this slice",
    "VREFP": "upper reference, 1.35 V",
    "VREFN": "lower reference, 0.45 V",
    "PH1": "reset phase: every BOTi to VREFN",
    "PH2": "transfer phase: BOTi to VREFP where Di is high",
    "VDD": "1.8 V supply of the switch drivers",
    "VSS": "ground, the only net that taps the substrate",
}

STRAP = 1000            # VSS strap width
STRAP_GAP = 1000        # strap to the nearest other metal
PORT_LEN = 1000         # length of a port's metal piece along its line


# ---- circuits ---------------------------------------------------------------------------

SWITCH_PORTS = [("BOT", "inout"), ("VREFP", "inout"), ("VREFN", "inout"), ("D", "in"),
                ("PH1", "in"), ("PH2", "in"), ("VDD", "inout"), ("VSS", "inout")]


def switch_circuit(d: Description) -> Circuit:
    """One element's reference switches and their break-before-make driver.

    TGP (BOT to VREFP) conducts when ENP = PH2 & D; TGN (BOT to VREFN) when ENN = PH1 | !D.
    ENPB = NAND(PH2, D), ENP = !ENPB; PH1B = !PH1, ENN = NAND(PH1B, D), ENNB = !ENN.
    """
    s, drv = d.switch, d.driver
    c = Circuit(f"{d.name}_switch", list(SWITCH_PORTS))
    n, p = "nfet_01v8", "pfet_01v8"
    c.devices += [
        _mos("MTGPN", n, s.tgp.n, "BOT", "ENP", "VREFP", "VSS"),
        _mos("MTGPP", p, s.tgp.p, "BOT", "ENPB", "VREFP", "VDD"),
        _mos("MTGNN", n, s.tgn.n, "BOT", "ENN", "VREFN", "VSS"),
        _mos("MTGNP", p, s.tgn.p, "BOT", "ENNB", "VREFN", "VDD"),
    ]
    # NAND2 gates: parallel pMOS to VDD, series nMOS to VSS (input A nearest the output)
    for tag, a, b, out in (("P", "PH2", "D", "ENPB"), ("N", "PH1B", "D", "ENN")):
        c.devices += [
            _mos(f"MNAND{tag}PA", p, drv.nand_p, out, a, "VDD", "VDD"),
            _mos(f"MNAND{tag}PB", p, drv.nand_p, out, b, "VDD", "VDD"),
            _mos(f"MNAND{tag}NA", n, drv.nand_n, out, a, f"X{tag}", "VSS"),
            _mos(f"MNAND{tag}NB", n, drv.nand_n, f"X{tag}", b, "VSS", "VSS"),
        ]
    for tag, i, o in (("ENP", "ENPB", "ENP"), ("PH1B", "PH1", "PH1B"), ("ENNB", "ENN", "ENNB")):
        c.devices += [
            _mos(f"MINV{tag}P", p, drv.inv_p, o, i, "VDD", "VDD"),
            _mos(f"MINV{tag}N", n, drv.inv_n, o, i, "VSS", "VSS"),
        ]
    return c


def array_ports(d: Description) -> list[tuple[str, str]]:
    return [("TOP", "inout")] + [(f"BOT{e}", "inout") for e in range(d.units)] + [("VSS", "inout")]


def array_circuit(d: Description) -> Circuit:
    """The unit-capacitor array: each element's sub-units between its plate net BOTi and TOP
    (top plate first), and the dummy ring's units with both plates on VSS."""
    c = Circuit(f"{d.name}_array", array_ports(d))
    side = _fmt(d.cap_side_nm / 1000)
    params = (("W", side), ("L", side), ("MF", "1"))
    n = d.core_side
    for e in range(d.units):
        for k, (r, col) in enumerate(d.positions(e)):
            c.devices.append(Device(f"C{e}_{k}", "cap_mim_m3_1", (("c0", "TOP"), ("c1", f"BOT{e}")), params))
    g = d.grid_side
    k = 0
    for gr in range(g):
        for gc in range(g):
            core = d.dummy_rings <= gr < d.dummy_rings + n and d.dummy_rings <= gc < d.dummy_rings + n
            if not core:
                c.devices.append(Device(f"CDUM{k}", "cap_mim_m3_1", (("c0", "VSS"), ("c1", "VSS")), params))
                k += 1
    return c


def slice_ports(d: Description) -> list[tuple[str, str]]:
    return ([("TOP", "inout"), ("VREFP", "inout"), ("VREFN", "inout")]
            + [(f"D{e}", "in") for e in range(d.units)]
            + [("PH1", "in"), ("PH2", "in"), ("VDD", "inout"), ("VSS", "inout")])


def slice_circuit(d: Description) -> Circuit:
    """The slice: the array and one switch per element, BOTe and De on switch e."""
    c = Circuit(d.name, slice_ports(d))
    array = f"{d.name}_array"
    c.devices.append(Device("ARRAY", array, tuple((p, p) for p, _ in array_ports(d)), cell=True))
    shared = {"VREFP", "VREFN", "PH1", "PH2", "VDD", "VSS"}
    for e in range(d.units):
        nets = {"BOT": f"BOT{e}", "D": f"D{e}"}
        pins = tuple((p, p if p in shared else nets[p]) for p, _ in SWITCH_PORTS)
        c.devices.append(Device(f"SW{e}", f"{d.name}_switch", pins, cell=True))
    return c


# ---- layout -----------------------------------------------------------------------------

def unit_cell(d: Description) -> Cell:
    return unit_cap.unit_cell(f"{d.name}_unit", d.unit_params())


def array_cell(d: Description, unit: Cell) -> Cell:
    g = ArrayGeometry(d.array_params())
    cell = Cell(f"{d.name}_array")
    P, W, H = g.P, g.width, g.height
    cap_array.draw_units(cell, g, unit)
    cap_array.draw_top(cell, g, "TOP", port=1)
    d.router().draw_array(cell)
    guard_ring.draw(cell, g.ring_in, g.ring_w, tech.nm(d.guard_ring.contact_pitch))
    # VSS mesh to guard ring: met4 over the gap on the left and right, via stacks to met1
    ri, ro = g.ring_in, g.ring_out
    for xa, xb in ((ro.x0, 0), (W, ro.x1)):
        cell.paint("m4", Rect(xa, 0, xb, H))
        xc = tech.mid(ro.x0, ri.x0) if xa < 0 else tech.mid(ri.x1, ro.x1)
        for gr in range(g.g):
            yc = gr * P + P // 2
            for layer, size in (("via3", tech.VIA3), ("m3", 600), ("via2", tech.VIA2), ("via1", tech.VIA1)):
                s2 = size // 2
                cell.paint(layer, Rect(xc - s2, yc - s2, xc + s2, yc + s2))
            cell.paint("m2", Rect(xc - 300, yc - 300, xc + 300, yc + 300))
    cell.label("VSS", "m1", Rect(ro.x0, ro.y0, ro.x1, ro.y0 + g.ring_w), port=2 + d.units)
    return cell


def switch_cell(d: Description) -> Cell:
    return switch.switch_cell(f"{d.name}_switch", d.switch.tgp, d.switch.tgn, d.driver, tech.nm(d.pitch))


def slice_cell(d: Description, array_cell: Cell, switch_cell: Cell) -> Cell:
    router = d.router()
    ag, sg = router.ag, d.switch_geometry()
    cell = Cell(d.name)
    cell.use(array_cell, "array", 0, 0)
    y0 = router.row_y
    for e, x in enumerate(router.row_x):
        cell.use(switch_cell, f"switch{e}", x, y0)
    router.draw_top(cell)

    # VSS: guard ring down both sides to the row's VSS rail
    row_x0, row_x1 = router.row_x[0], router.row_x[-1] + sg.width
    ring = ag.ring_out
    left = min(row_x0, ring.x0, router.zone_x[0]) - STRAP_GAP - STRAP
    right = max(row_x1, ring.x1, router.zone_x[1]) + STRAP_GAP
    top_ring = ring.y0 + ag.ring_w
    rail_top = y0 + switch.RAIL
    cell.paint("m1", Rect(left, ring.y0, ring.x0 + ag.ring_w, top_ring))
    cell.paint("m1", Rect(left, y0, left + STRAP, top_ring))
    cell.paint("m1", Rect(left, y0, row_x0 + switch.RAIL, rail_top))
    cell.paint("m1", Rect(ring.x1 - ag.ring_w, ring.y0, right + STRAP, top_ring))
    cell.paint("m1", Rect(right, y0, right + STRAP, top_ring))
    cell.paint("m1", Rect(row_x1 - switch.RAIL, y0, right + STRAP, rail_top))

    # ports, in the order of the slice's pins
    def piece(layer: str, r: Rect) -> Rect:
        cell.paint(layer, r)
        return r

    top_pad = ag.top_pad
    lines = {"VREFP": (sg.y_vrefp, switch.REF_W), "VREFN": (sg.y_vrefn, switch.REF_W),
             "PH1": (sg.y_ph1, switch.CLOCK_W), "PH2": (sg.y_ph2, switch.CLOCK_W)}
    rects = {"TOP": ("m4", piece("m4", top_pad))}
    # references and clocks run to both side edges, so that two slices side by side share them
    for name, (y, w) in lines.items():
        cell.paint("m2", Rect(left, y0 + y - w // 2, right + STRAP, y0 + y + w // 2))
        rects[name] = ("m2", Rect(left, y0 + y - w // 2, left + PORT_LEN, y0 + y + w // 2))
    for e, x in enumerate(router.bot_x):
        h = switch.CLOCK_W // 2
        rects[f"D{e}"] = ("m2", piece("m2", Rect(x - h, y0, x + h, y0 + switch.RAIL)))
    top = y0 + sg.height
    rects["VDD"] = ("m1", piece("m1", Rect(row_x0, top - switch.RAIL, row_x0 + PORT_LEN, top)))
    rects["VSS"] = ("m1", piece("m1", Rect(left, y0, left + PORT_LEN, y0 + switch.RAIL)))
    for k, (name, _) in enumerate(slice_ports(d), start=1):
        layer, r = rects[name]
        cell.label(name, layer, r, port=k)
    return cell
