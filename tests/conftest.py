import dataclasses
import functools
import shutil
from pathlib import Path

import pytest

from rimtile.design import load_design

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def design():
    return load_design(ROOT / "designs" / "scdac9.py")


def replace(obj, path: str, value):
    """A copy of a frozen description with one dotted field changed (validation runs again)."""
    head, _, rest = path.partition(".")
    if rest:
        return dataclasses.replace(obj, **{head: replace(getattr(obj, head), rest, value)})
    return dataclasses.replace(obj, **{head: value})


def needs(*tools):
    """Mark a test that runs an external tool. A missing tool fails the test: CI installs
    every tool (.ci/run), so a missing one is a fault of the set-up, never a skip."""
    def deco(f):
        @functools.wraps(f)
        def run(*args, **kwargs):
            missing = [t for t in tools if shutil.which(t) is None]
            if missing:
                pytest.fail(f"not on PATH: {missing}")
            return f(*args, **kwargs)
        return run
    return deco
