"""The project's revision as git describes it, for the documents the project writes."""
from __future__ import annotations

import subprocess
from pathlib import Path


def commit(root: Path) -> str:
    run = subprocess.run(["git", "-C", str(root), "describe", "--always", "--dirty"], capture_output=True, text=True)
    return run.stdout.strip() or "unknown"
