"""A PNG of a layout, drawn by KLayout with the kit's layer colours."""
from __future__ import annotations

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1200            # pixels; the height follows the layout's shape


def layer_file() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def write(gds: Path, png: Path) -> Path:
    if not gds.is_file():
        raise FileNotFoundError(f"no layout {gds}")
    colours = layer_file()
    if not colours.is_file():
        raise FileNotFoundError(f"no layer properties {colours}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(WIDTH * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)
    if not png.is_file() or png.stat().st_size == 0:
        raise RuntimeError(f"KLayout wrote no picture {png}")
    return png


def main(gds: str, png: str) -> int:
    try:
        out = write(Path(gds), Path(png))
    except (OSError, RuntimeError) as e:
        print(f"rimtile: picture of {gds}: {e}", file=sys.stderr)
        return 1
    print(f"rimtile: {out}")
    return 0
