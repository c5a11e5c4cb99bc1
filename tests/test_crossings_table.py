import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "benches" / "crossings_table.py"


def run(path):
    return subprocess.run([sys.executable, str(TABLE), str(path)], capture_output=True, text=True)


def test_margins_of_max_and_min_rows(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ninl,ss_cold,0.0501,% of full scale,layout\n"
                      "sndr,ff_hot_low,71.5,dB,layout\n")
    out = run(values)
    assert out.returncode == 0, out.stderr
    assert "     - at most 0.05\n     - -0.0001" in out.stdout
    assert "     - at least 72\n     - -0.5" in out.stdout


def test_unknown_row_and_missing_file_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nnokit_row,tt,1,%,layout\n")
    assert run(values).returncode != 0
    assert run(tmp_path / "none.csv").returncode != 0
