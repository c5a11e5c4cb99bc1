import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rimtile import inl

ROOT = Path(__file__).resolve().parent.parent
STEP = 188.1e-15          # charge of one element, C


def table(bumps: dict[tuple[int, int], float]) -> np.ndarray:
    """Ideal charges q[p, k] = 2 fC + k STEP with a bump (in % of full scale) at (p, k)."""
    q = 2e-15 + np.outer(np.ones(9), np.arange(9) * STEP)
    for (p, k), pct in bumps.items():
        q[p, k] += pct / 100 * 8 * STEP
    return q


def write(path: Path, q, rows=None) -> Path:
    """The charges as ngspice's `print charge > FILE` writes them."""
    flat = list(np.asarray(q).ravel())
    lines = ["                                   Anonymous", "-" * 80, "Index   charge          ", "-" * 80]
    lines += rows if rows is not None else [f"{i}\t{v:.12e}\t" for i, v in enumerate(flat)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, *options):
    out = subprocess.run([sys.executable, "-m", "rimtile", "inl", "designs/scdac9.py", str(path), *options],
                         capture_output=True, text=True, cwd=ROOT)
    return out, {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M)}


def test_known_inl_and_where_it_sits(tmp_path):
    out, fig = run(write(tmp_path / "q.txt", table({(3, 5): 0.02})), "--full")
    assert out.returncode == 0, out.stderr
    assert fig["inl_pct_fs"] == pytest.approx(0.02, abs=1e-9)
    assert (fig["inl_code"], fig["inl_pointer"]) == (5, 3)


@pytest.mark.parametrize("first, last, worst", [(0.03, 0.02, 0), (0.02, 0.03, 8)])
def test_worst_at_the_first_or_the_last_pointer(first, last, worst):
    value, code, pointer = inl.endpoint_inl(table({(0, 4): -first, (8, 2): last}))
    assert pointer == worst and code == (4 if worst == 0 else 2)
    assert value == pytest.approx(max(first, last), abs=1e-9)


@pytest.mark.parametrize("pct", [0.0501, 0.0499])
def test_either_side_of_the_limit(pct):
    value, _, _ = inl.endpoint_inl(table({(6, 1): pct}))
    assert value == pytest.approx(pct, abs=1e-9)
    assert (value > 0.05) is (pct > 0.05)


def test_endpoints_carry_no_error_and_offsets_cancel():
    q = table({})
    q += np.arange(9)[:, None] * 1e-16          # a different offset at every pointer
    q[4] *= 1.01                                 # and a different gain at one
    assert inl.endpoint_inl(q)[0] == pytest.approx(0.0, abs=1e-9)


def test_missing_charge_fails(tmp_path):
    q = table({})
    rows = [f"{i}\t{v:.12e}\t" for i, v in enumerate(q.ravel()) if i != 40]
    out, fig = run(write(tmp_path / "q.txt", q, rows), "--full")
    assert out.returncode != 0 and "80 charges, not 81" in out.stderr and not fig


def test_non_numeric_charge_fails(tmp_path):
    q = table({})
    rows = [f"{i}\t{v:.12e}\t" for i, v in enumerate(q.ravel())]
    rows[7] = "7\tnan\t"
    out, _ = run(write(tmp_path / "a.txt", q, rows), "--full")
    assert out.returncode != 0 and "not finite" in out.stderr
    rows[7] = "7\t1.2e-1x\t"
    out, _ = run(write(tmp_path / "b.txt", q, rows), "--full")
    assert out.returncode != 0 and "not a number" in out.stderr


def test_missing_file_fails(tmp_path):
    out, fig = run(tmp_path / "none.txt")
    assert out.returncode != 0 and "cannot read" in out.stderr and not fig


def test_zero_full_scale_fails():
    q = table({})
    q[2, -1] = q[2, 0]
    with pytest.raises(inl.InlError):
        inl.endpoint_inl(q)


# the inl bench's table from one-hot cycles, and its comparison with inl_full

def test_one_hot_table_sums_each_selected_element():
    """Hand figure: Q(k, p) = Q(no element) + the excess of elements p..p+k-1 (mod 9)."""
    empty = 3e-15
    alone = empty + STEP * (1 + 0.001 * np.arange(9))
    q = inl.one_hot_table(np.concatenate([[empty], alone]), 9, 9)
    assert q[0, 0] == q[5, 0] == empty
    assert q[7, 3] == pytest.approx(empty + sum(alone[i] - empty for i in (7, 8, 0)), rel=1e-12)
    assert q[1, 8] == pytest.approx(empty + sum(alone[i] - empty for i in range(1, 9)), rel=1e-12)


def test_one_hot_table_of_equal_elements_is_linear():
    q = inl.one_hot_table(np.concatenate([[2e-15], np.full(9, 2e-15 + STEP)]), 9, 9)
    assert inl.endpoint_inl(q)[0] == pytest.approx(0.0, abs=1e-9)


def test_one_hot_table_needs_one_charge_more_than_elements():
    with pytest.raises(inl.InlError, match="expected 10 charges"):
        inl.one_hot_table(np.zeros(9), 9, 9)


def cut_of(q: np.ndarray, checked=None) -> np.ndarray:
    """The inl bench's charges whose table is q's pointer-0 codes 0 and 1 and its diagonal,
    followed by the checked cycles (q's own, unless given)."""
    checked = [q[p, k] for k, p in inl.checked_cycles(9, 9)] if checked is None else checked
    return np.concatenate([[q[0, 0]], [q[p, 1] for p in range(9)], checked])


def test_checked_cycles_are_the_largest_code_and_the_middle_one_across_the_wrap():
    assert inl.checked_cycles(9, 9) == [(8, 0), (4, 8)]
    assert inl.checked_cycles(8, 8) == [(7, 0), (4, 7)]


def test_post_reads_the_inl_bench_and_the_full_bench(tmp_path):
    alone = 2e-15 + np.full(9, STEP)
    alone[4] += 0.0002 * 8 * STEP                # element 4 heavy by 0.02 % of full scale
    full_table = inl.one_hot_table(np.concatenate([[2e-15], alone]), 9, 9)
    out, fig = run(write(tmp_path / "cut.txt", cut_of(full_table)))
    assert out.returncode == 0, out.stderr
    cut = fig["inl_pct_fs"]
    assert fig["composition_pct_fs"] == pytest.approx(0.0, abs=1e-9)
    out, fig = run(write(tmp_path / "full.txt", full_table), "--full")
    assert out.returncode == 0, out.stderr
    assert fig["inl_pct_fs"] == pytest.approx(cut, rel=1e-6) and "composition_pct_fs" not in fig
    assert 0.01 < cut < 0.02                    # a heavy element bends every code that holds it


@pytest.mark.parametrize("pct", [0.0049, 0.0051])
@pytest.mark.parametrize("which", [0, 1])
def test_composition_either_side_of_a_tenth_of_the_limit(tmp_path, pct, which):
    """One checked cycle off the composed table, the other on it, in both places."""
    q = table({})
    checked = [q[p, k] for k, p in inl.checked_cycles(9, 9)]
    checked[which] += pct / 100 * 8 * STEP
    out, fig = run(write(tmp_path / "cut.txt", cut_of(q, checked)))
    assert out.returncode == 0, out.stderr
    assert fig["composition_pct_fs"] == pytest.approx(pct, rel=1e-6)
    assert (fig["composition_pct_fs"] > 0.005) is (pct > 0.005)


def test_post_refuses_the_full_bench_without_full(tmp_path):
    out, fig = run(write(tmp_path / "q.txt", table({})))
    assert out.returncode != 0 and "81 charges, not 12" in out.stderr and not fig


def test_post_refuses_the_bench_without_its_checked_cycles(tmp_path):
    out, fig = run(write(tmp_path / "q.txt", cut_of(table({}))[:10]))
    assert out.returncode != 0 and "10 charges, not 12" in out.stderr and not fig


@pytest.mark.parametrize("pct", [0.0049, 0.0051])
@pytest.mark.parametrize("where", [(2, 7), (8, 1)])
def test_code_error_either_side_of_a_tenth_of_the_limit(pct, where):
    reference = table({})
    moved = table({where: pct})
    for a, b in ((moved, reference), (reference, moved)):
        assert inl.code_error_pct(a, b) == pytest.approx(pct, rel=1e-6)


def test_code_error_ignores_an_offset_of_the_whole_pointer():
    q = table({}) + 5e-16
    assert inl.code_error_pct(q, table({})) == pytest.approx(0.0, abs=1e-9)


SLICE = ROOT / "tests" / "cases" / "cace" / "slice.spice"


def run_folders(tmp_path, cut_charges, full_table, where=("tt", "ss_hot")):
    """Run folders of both benches as signoff leaves them: the charges and the cells simulated."""
    cut, full = tmp_path / "cut", tmp_path / "full"
    for w in where:
        for folder, charges in ((cut / w, cut_charges), (full / w, full_table)):
            folder.mkdir(parents=True)
            write(folder / "inl_charges.txt", charges)
            shutil.copy(SLICE, folder / "cells.spice")
    return cut, full


def compare(cut, full, where="tt,ss_hot", limits=ROOT / "signoff" / "scdac9.limits.toml"):
    return subprocess.run([sys.executable, "-m", "rimtile", "inl-compare", "designs/scdac9.py", "--limits", str(limits),
                           "--cut", str(cut), "--full", str(full), "--where", where],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("pct, code", [(0.0049, 0), (0.0051, 1)])
def test_compare_just_inside_and_just_past_a_tenth_of_the_limit(tmp_path, pct, code):
    full = table({(5, 6): pct})
    cut, folder = run_folders(tmp_path, cut_of(table({})), full)
    out = compare(cut, folder)
    assert out.returncode == code, out.stdout + out.stderr
    assert ("DIFFER" in out.stdout) is bool(code)


def test_compare_fails_on_a_missing_run(tmp_path):
    cut, full = run_folders(tmp_path, cut_of(table({})), table({}))
    out = compare(cut, full, "tt,ss_hot,tt_sample_1")
    assert out.returncode == 1 and "tt_sample_1" in out.stderr and "cannot read" in out.stderr


def test_compare_fails_on_a_garbled_charge(tmp_path):
    cut, full = run_folders(tmp_path, cut_of(table({})), table({}))
    path = full / "ss_hot" / "inl_charges.txt"
    path.write_text(path.read_text().replace("\n40\t", "\n40\tx", 1))
    out = compare(cut, full)
    assert out.returncode == 1 and "ss_hot" in out.stderr


def test_compare_fails_without_runs_or_without_the_limit(tmp_path):
    cut, full = run_folders(tmp_path, cut_of(table({})), table({}))
    out = compare(cut, full, ",")
    assert out.returncode == 1 and "no run folders" in out.stderr
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n[[spec]]\nname = "area"\nfigure = "scdac9.area_um2"\nmax = 1\n')
    out = compare(cut, full, limits=limits)
    assert out.returncode == 1 and "no row with a maximum on inl.inl_pct_fs" in out.stderr


def test_committed_stimulus_is_the_generator_output(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches" / "gen_slice_stim.py"), "-o", str(tmp_path)], check=True)
    for name in ("inl_stim.sp", "inl_full_stim.sp", "settle_stim.sp", "power_stim.sp"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


@pytest.mark.parametrize("bad", ["tt", "ss_hot"])
def test_compare_names_the_run_that_differs(tmp_path, bad):
    cut, full = run_folders(tmp_path, cut_of(table({})), table({}))
    write(full / bad / "inl_charges.txt", table({(3, 3): 0.006}))
    out = compare(cut, full)
    assert out.returncode == 1
    assert [line.split()[0] for line in out.stdout.splitlines() if "DIFFER" in line] == [bad]



def test_compare_holds_the_inl_itself_where_every_code_agrees(tmp_path):
    """Code 8 up and code 4 down by 0.004 % each: every code within the tolerance, but the
    endpoint line moves with code 8, so the INL differs by 0.006 %."""
    full = table({(3, 8): 0.004, (3, 4): -0.004})
    cut, folder = run_folders(tmp_path, cut_of(table({})), full)
    out = compare(cut, folder)
    assert out.returncode == 1 and "DIFFER" in out.stdout
    assert inl.code_error_pct(table({}), full) == pytest.approx(0.004, rel=1e-3)


@pytest.mark.parametrize("cut_inl, full_inl, code_error, agrees", [
    (0.0100, 0.0149, 0.001, True), (0.0149, 0.0100, 0.001, True),
    (0.0100, 0.0151, 0.001, False), (0.0151, 0.0100, 0.001, False),
    (0.0100, 0.0100, 0.0051, False)])
def test_runs_agree_within_a_tenth_either_way(cut_inl, full_inl, code_error, agrees):
    assert inl.runs_agree(cut_inl, full_inl, code_error, 0.005) is agrees


@pytest.mark.parametrize("first, second", [(0.05, 0.03), (0.03, 0.05)])
def test_tolerance_comes_from_the_tightest_inl_row(tmp_path, first, second):
    limits = tmp_path / "limits.toml"
    rows = "".join(f'[[spec]]\nname = "r{i}"\nfigure = "inl.inl_pct_fs"\nmax = {m}\n' for i, m in enumerate((first, second)))
    limits.write_text('kind = "analog"\n' + rows)
    assert inl.inl_limit(limits) == 0.03


def test_compare_fails_on_runs_of_different_netlists(tmp_path):
    cut, full = run_folders(tmp_path, cut_of(table({})), table({}))
    cells = full / "ss_hot" / "cells.spice"
    text = cells.read_text()
    assert " w=0.84 " in text
    cells.write_text(text.replace(" w=0.84 ", " w=0.85 ", 1))
    out = compare(cut, full)
    assert out.returncode == 1 and "different netlists of scdac9" in out.stderr
    (cut / "tt" / "cells.spice").unlink()
    out = compare(cut, full)
    assert out.returncode == 1 and "cannot read the netlist" in out.stderr


# the checked codes on the extracted slice, with a resistance planted in a copy of the bench

PARAMS = ".param vdd=1.8 vrefp=1.35 vrefn=0.45 vcm=0.9 fs=2.56e6 tphase=150e-9"


def run_bench_copy(folder: Path, vrefn: list[str]) -> float:
    """composition_pct_fs of the inl bench at tt with its VREFN source replaced, in the kit's
    compatibility mode as signoff runs it."""
    from rimtile import weights
    netlist = ROOT / "build" / "extracted" / "scdac9.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make first")
    folder.mkdir()
    (folder / "tt.spice").write_text(weights.kit_header("tt", "nom", 27))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    title, body = (ROOT / "benches" / "inl.sp").read_text().split("\n", 1)
    assert "vvrefn vrefn 0 {vrefn}" in body
    body = body.replace("vvrefn vrefn 0 {vrefn}", "\n".join(vrefn)).replace("$ROOT", str(ROOT))
    deck = folder / "deck.sp"
    deck.write_text("\n".join([title, ".include tt.spice", f".include {netlist}", PARAMS, body]))
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(out.stdout + out.stderr)
    post = subprocess.run([sys.executable, "-m", "rimtile", "inl", "designs/scdac9.py", str(folder / "inl_charges.txt")],
                          capture_output=True, text=True, cwd=ROOT)
    assert post.returncode == 0, post.stderr
    return float(re.search(r"^composition_pct_fs = (\S+)$", post.stdout, re.M).group(1))


def test_checked_codes_catch_a_resistance_shared_in_the_reset_reference(tmp_path):
    """10 kilohm in series with VREFN, shared by every element's reset: the 83-cycle bench read
    0.1006 % INL with it (design review B2), the composed table alone 0.009 %."""
    clean = run_bench_copy(tmp_path / "clean", ["vvrefn vrefn 0 {vrefn}"])
    planted = run_bench_copy(tmp_path / "planted", ["vvrefn vrefns 0 {vrefn}", "rplanted vrefns vrefn 10k"])
    assert clean < 0.005 < planted
