"""Loading a design file: the DESIGN object of a DAC slice or of a converter."""
from __future__ import annotations

import importlib.util
from pathlib import Path

from .blocks.sc2to1 import Converter
from .description import Description
from .primitives.params import DescriptionError

KINDS = {Description: "dac", Converter: "converter"}


def load_design(path: str | Path) -> Description | Converter:
    """The DESIGN object of a design file: a Description (designs/scdac9.py) or a Converter
    (designs/sc2to1.py)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no design file {path}")
    spec = importlib.util.spec_from_file_location(f"rimtile_design_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except DescriptionError:
        raise
    except Exception as e:  # a garbled design file: say where, without a traceback
        line = getattr(e, "lineno", None)
        raise TypeError(f"{path} does not run{f' (line {line})' if line else ''}: {type(e).__name__}: {e}") from None
    design = getattr(module, "DESIGN", None)
    if type(design) not in KINDS:
        raise TypeError(f"{path} defines no DESIGN Description or Converter")
    return design


def kind(design: Description | Converter) -> str:
    """dac or converter."""
    return KINDS[type(design)]
