"""A small unit-capacitor array drawn with klayout.db for the layout-check tests.

A 4 x 4 grid at 7.5 um pitch: a 2 x 2 core of two elements on the diagonals (BOT0 at
core (0, 0) and (1, 1), BOT1 at (0, 1) and (1, 0)), one ring of dummies tied to a met4 VSS
frame, a closed p+ tap guard ring joined to the frame by a via stack, TOP on met5 spines
with a bar above the grid. Each unit leaves its plate by a via2 in the lower-left corner
and a met2 drop, offset by core row so that drops in one column never touch, down to its
element's met1 track below the guard ring. BOT1's track lies deeper than BOT0's, so the
two elements' drops and tracks come out equal only with BOT0's drop extension and BOT1's
track extension below. The ring's licon and mcon cuts sit on its centre line at 0.5 um,
each side's row centred between points half the ring's width inside its ends (66 on the
bottom and top, 63 on the left and right, end stretches 0.15 and 0.10 um). VSS is labelled
on the left side of the ring, and via stacks join its left and right sides to the frame. Six met2 pads below the tracks carry labels that no invariant
but the labels line reads (VREFP, VREFN, PH1, PH2, D0, D1). Every option draws one departure
from that layout.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

P = 7500
CAPM = 4850
GRID = 4
CORE = ((0, 1), (1, 0))            # element at core (row, column)
LAYERS = {
    "tap": (65, 44), "psdm": (94, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met4": (71, 5), "met5": (72, 5)}

# geometry inside a window (x, y of its lower-left corner added)
OFF = (P - CAPM) // 2
SLOT = {1: 0, 2: 300}              # drop offset by grid row of the core
TRACK_Y = {0: -3000, 1: -3500}     # met1 track centre per element
TRACK_W = 300
DROP_W = 200
RING_GAP, RING_W = 1000, 800
CONTACT_PITCH = 500
CUT = 170
SLIT = 160
PADS = ("VREFP", "VREFN", "PH1", "PH2", "D0", "D1")
PAD_Y = -6500
LABELS = ("TOP", "VSS", "BOT0", "BOT1") + PADS


def draw(path: Path, *, missing: tuple[int, int] | None = None, dummy_on_top: bool = False,
         ring_gap: int = 0, placement: tuple[tuple[int, int], ...] = CORE, track_extra: tuple[int, int] = (0, 0),
         split_via: int | None = None, top_tab: tuple[int, int] | None = None,
         labels: tuple[str, ...] = LABELS, truncate: bool = False,
         moved: tuple[tuple[str, int, int], ...] = (), bare: tuple[tuple[str, str], ...] = (),
         slits: tuple[tuple[str, int], ...] = (), bridge: int = 0,
         short: str | None = None, short_gap: int = 0) -> Path:
    """Write the fixture to path.

    missing       grid position (row, column) left without a unit
    dummy_on_top  the dummy at (0, 1) has its top plate on TOP (its bottom plate stays on VSS)
    ring_gap      width of a gap cut into the guard ring's tap (nm)
    placement     element at each core position, rows from the bottom
    track_extra   extra met1 track length of element 0 and element 1 (nm)
    split_via     element whose first via1 cut is drawn as two cuts with the same outline
    top_tab       TOP met4 tabs over the core's upper drops: (overlap of BOT1's drop, of BOT0's) in nm
    labels        the labels drawn
    truncate      cut the GDS file short
    moved         a side's ring contacts from one on moved along it: (side, first index, nm)
    bare          ring sides drawn without one kind of cut: (side, "licon" or "mcon")
    slits         0.16 um slits across the ring's li and met1, every cut kept: (side, k) between
                  the side's contacts k and k + 1 (k < 0 counts from the end)
    bridge        li and met1 left across each slit at the ring's outer edge (nm)
    short         one short drawn: "TOP-VSS", "BOT1-VSS", "BOT0-BOT1", or a met2 strap between
                  two pads, "VREFP-VREFN", "PH1-PH2" or "D0-D1"
    short_gap     space left between a pad strap and its second pad (nm)
    """
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("fixture")
    layer = {name: ly.layer(*ld) for name, ld in LAYERS.items()}

    def box(name, x0, y0, x1, y1):
        top.shapes(layer[name]).insert(db.Box(x0, y0, x1, y1))

    def label(text, name, x, y):
        if text in labels:
            top.shapes(ly.layer(*TEXT[name])).insert(db.Text(text, x, y))

    spines = set()
    drops = {0: [], 1: []}
    for row in range(GRID):
        for col in range(GRID):
            if (row, col) == missing:
                continue
            x, y = col * P, row * P
            cx, cy = x + P // 2, y + P // 2
            box("capm", x + OFF, y + OFF, x + OFF + CAPM, y + OFF + CAPM)
            box("met3", x + OFF - 450, y + OFF - 450, x + OFF + CAPM + 450, y + OFF + CAPM + 450)
            box("via3", cx - 100, cy - 100, cx + 100, cy + 100)
            core = 1 <= row <= 2 and 1 <= col <= 2
            if core:
                element = placement[row - 1][col - 1]
                box("met4", x + OFF + 200, y + OFF + 200, x + OFF + CAPM - 200, y + OFF + CAPM - 200)
                box("via4", cx - 590, cy - 590, cx + 590, cy + 590)
                spines.add(col)
                # via2 in the plate's lower-left margin, met2 pad, jog and drop
                vx, vy = x + 1000, y + 1000
                box("via2", vx, vy, vx + 200, vy + 200)
                box("met2", vx - 50, vy - 50, vx + 250, vy + 250)
                dx = vx + SLOT[row]
                box("met2", vx, vy - 50, dx + DROP_W, vy + 150)
                drops[element].append((dx, vy + 150))
            elif dummy_on_top and (row, col) == (0, 1):
                # top plate alone under the spine, bottom plate tied to the frame on the left
                box("met4", x + OFF + 200, y + OFF + 200, x + OFF + CAPM - 200, y + OFF + CAPM - 200)
                box("via4", cx - 590, cy - 590, cx + 590, cy + 590)
                box("via3", x + 1000, cy - 100, x + 1200, cy + 100)
                box("met4", x, cy - 200, x + 1300, cy + 200)
            else:
                box("met4", x, y, x + P, y + P)
                box("via3", x + 1000, cy - 100, x + 1200, cy + 100)

    # TOP: met5 spines over the core columns, a bar above the grid
    side = GRID * P
    for col in sorted(spines):
        cx = col * P + P // 2
        box("met5", cx - 1000, 0, cx + 1000, side + 3000)
    box("met5", P, side + 1000, 3 * P, side + 3000)
    label("TOP", "met5", 2 * P, side + 2000)
    if top_tab:
        # L-shaped tabs from the lower core row's top plates over the upper row's drops in the
        # same column, below the capm
        for col, overlap in ((1, top_tab[0]), (2, top_tab[1])):
            x, y = col * P, P
            edge = x + 1000 + SLOT[2] + DROP_W
            box("met4", x + 1600, y + 400, x + 1800, y + OFF + 300)
            box("met4", edge - overlap, y + 400, x + 1800, y + 850)

    # BOT: drops to the tracks, via1 at each landing, tracks as long as the longest span
    longest = max(max(x for x, _ in ends) - min(x for x, _ in ends) for ends in drops.values())
    for element, ends in drops.items():
        ty = TRACK_Y[element]
        for k, (dx, top_y) in enumerate(sorted(ends)):
            bottom = ty - TRACK_W // 2
            if element == 0 and k == 0:
                bottom -= 2 * (TRACK_Y[0] - TRACK_Y[1])
            box("met2", dx, bottom, dx + DROP_W, top_y)
            vx = dx + (DROP_W - 150) // 2
            if split_via == element and k == 0:
                box("via", vx, ty - 75, vx + 150, ty - 3)
                box("via", vx, ty + 3, vx + 150, ty + 75)
            else:
                box("via", vx, ty - 75, vx + 150, ty + 75)
        left = min(x for x, _ in ends) + DROP_W // 2 - 150
        box("met1", left, ty - TRACK_W // 2, left + longest + 300 + track_extra[element], ty + TRACK_W // 2)
        label(f"BOT{element}", "met1", left + 100, ty)

    # guard ring: p+ tap, licon, li, mcon, met1, closed unless ring_gap
    inner, outer = -RING_GAP, side + RING_GAP
    sides = {"bottom": (inner - RING_W, inner - RING_W, outer + RING_W, inner),
             "top": (inner - RING_W, outer, outer + RING_W, outer + RING_W),
             "left": (inner - RING_W, inner, inner, outer), "right": (outer, inner, outer + RING_W, outer)}
    for name, s in sides.items():
        box("psdm", *s)
        if name == "bottom" and ring_gap:
            mid = (s[0] + s[2]) // 2
            box("tap", s[0], s[1], mid, s[3])
            box("tap", mid + ring_gap, s[1], s[2], s[3])
        else:
            box("tap", *s)

    # contact rows along the centre line
    rows = {}
    for name, s in sides.items():
        horizontal = name in ("bottom", "top")
        lo, hi = (s[0], s[2]) if horizontal else (s[1], s[3])
        lo, hi = lo + RING_W // 2, hi - RING_W // 2
        count = (hi - lo) // CONTACT_PITCH + 1
        start = lo + (hi - lo - (count - 1) * CONTACT_PITCH) // 2
        centres = [start + k * CONTACT_PITCH for k in range(count)]
        for where, first, shift in moved:
            if where == name:
                centres[first:] = [c + shift for c in centres[first:]]
        rows[name] = centres
        mid = (s[1] + s[3]) // 2 if horizontal else (s[0] + s[2]) // 2
        for c in centres:
            for cut in ("licon", "mcon"):
                if (name, cut) in bare:
                    continue
                if horizontal:
                    box(cut, c - CUT // 2, mid - CUT // 2, c + CUT // 2, mid + CUT // 2)
                else:
                    box(cut, mid - CUT // 2, c - CUT // 2, mid + CUT // 2, c + CUT // 2)

    # li and met1 straps, slit across between two contacts where asked
    strap = db.Region()
    for s in sides.values():
        strap.insert(db.Box(*s))
    for name, k in slits:
        x0, y0, x1, y1 = sides[name]
        centres = rows[name]
        k %= len(centres)
        m = (centres[k] + centres[k + 1]) // 2
        if name == "bottom":
            cut_box = db.Box(m - SLIT // 2, y0 + bridge, m + SLIT // 2, y1)
        elif name == "top":
            cut_box = db.Box(m - SLIT // 2, y0, m + SLIT // 2, y1 - bridge)
        elif name == "left":
            cut_box = db.Box(x0 + bridge, m - SLIT // 2, x1, m + SLIT // 2)
        else:
            cut_box = db.Box(x0, m - SLIT // 2, x1 - bridge, m + SLIT // 2)
        strap -= db.Region(cut_box)
    for name in ("li", "met1"):
        top.shapes(layer[name]).insert(strap)
    label("VSS", "met1", inner - RING_W // 2, 2 * P)
    # via stacks from the ring's left and right sides to the met4 frame
    sy = P + P // 2
    for sx in (inner - RING_W // 2, outer + RING_W // 2):
        for name, half in (("via", 75), ("met2", 200), ("via2", 100), ("met3", 300), ("via3", 100)):
            box(name, sx - half, sy - half, sx + half, sy + half)
    box("met4", inner - RING_W, sy - 400, 0, sy + 400)
    box("met4", side, sy - 400, outer + RING_W, sy + 400)

    # pads with labels no invariant but the labels line reads
    for k, name in enumerate(PADS):
        box("met2", k * 2000, PAD_Y, k * 2000 + 1000, PAD_Y + 1000)
        label(name, "met2", k * 2000 + 500, PAD_Y + 500)

    # shorts: a via4 from a TOP spine to the VSS frame of dummy (0, 1), a via2 from BOT1's
    # drop to the bottom plate of dummy (0, 2), or a met1 strap across the two tracks
    if short == "TOP-VSS":
        box("via4", P + P // 2 - 100, 200, P + P // 2 + 100, 400)
    elif short == "BOT1-VSS":
        box("via2", 2 * P + 1000, 3000, 2 * P + 1200, 3200)
    elif short == "BOT0-BOT1":
        left = P + 1000 + DROP_W // 2 - 150
        box("met1", left, TRACK_Y[1], left + 300, TRACK_Y[0])
    elif short in ("VREFP-VREFN", "PH1-PH2", "D0-D1"):
        first = PADS.index(short.split("-")[0])
        x = first * 2000 + 1000
        box("met2", x - 100, PAD_Y + 400, x + 1000 - short_gap, PAD_Y + 600)
    elif short is not None:
        raise ValueError(f"no short {short!r} in the fixture")

    ly.write(str(path))
    if truncate:
        data = Path(path).read_bytes()
        Path(path).write_bytes(data[: len(data) // 2])
    return Path(path)
