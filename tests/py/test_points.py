"""Tests of tools/points.py, the library's cells and their calls, on the cases of
tests/cases/area_table/ (two points, their drawn headers, one example parent) and
tests/cases/points/ (one fault each), and on the project's lib/points.tcl.
"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "points.py"
BASE = ROOT / "tests" / "cases" / "area_table"
CASES = ROOT / "tests" / "cases" / "points"

sys.path.insert(0, str(ROOT / "tools"))
import points  # noqa: E402

PA_CALL = "sic::pair -dev nfet_g5v0d10v5 -w 1 -l 0.5 -nf 2 -pattern ABAB -dummies 1 -name pa"
CAP_CALL = "sic::caparray -dev cap_mim_m3_1 -unit 4x4 -groups {A 2 B 2 D 4}"
CAP_CELL = "caparray_cap_mim_m3_1_4x4_A_2_B_2_D_4_r1"


def run(points_file, libdir=BASE / "lib", examples=BASE / "examples", *extra):
    argv = [sys.executable, str(TOOL), "--points", str(points_file), "--libdir", str(libdir),
            "--examples", str(examples), *extra]
    return subprocess.run(argv, capture_output=True, text=True, timeout=60)


def assert_fails(proc, *words):
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert proc.stdout == ""
    assert proc.stderr.rstrip().endswith("FAIL"), proc.stderr
    for w in words:
        assert w in proc.stderr, proc.stderr


def test_named_unnamed_and_example_cells():
    proc = run(BASE / "points.tcl")
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.splitlines() == [
        f"pa\t{PA_CALL}",
        f"{CAP_CELL}\t{CAP_CALL}",
        "duo\texample parent cell (examples/duo/layout.tcl)",
    ]


def test_names_only():
    proc = run(BASE / "points.tcl", BASE / "lib", BASE / "examples", "--names")
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.split() == ["pa", CAP_CELL, "duo"]


def test_continued_lines_are_one_call():
    proc = run(CASES / "continued.tcl")
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.splitlines()[:2] == [f"pa\t{PA_CALL}", f"{CAP_CELL}\t{CAP_CALL}"]


@pytest.mark.parametrize("case, words", [
    ("unbalanced.tcl", ["unbalanced braces"]),
    ("no_value.tcl", ["an option without its value"]),
    ("other_command.tcl", ["other_command.tcl:2", "not a call of a drawing command"]),
    ("no_point.tcl", ["no call of a drawing command"]),
    ("named_twice.tcl", ["cell pa is named twice"]),
    ("option_twice.tcl", ["option -w given twice"]),
    ("quote.tcl", ["'\"' is not read"]),
    ("unmatched.tcl", ["0 drawn cells", "match the call"]),
    ("stale.tcl", ["pa.spice was drawn from another call"]),
    ("not_drawn.tcl", ["no drawn cell", "pb.spice"]),
    ("last_backslash.tcl", ["ends in a backslash"]),
])
def test_garbled_or_out_of_date_points_fail(case, words):
    assert_fails(run(CASES / case), *words)


def test_unnamed_call_matched_by_two_drawn_cells_fails():
    # lib_twin holds the caparray of ../area_table/lib twice, under two names
    assert_fails(run(BASE / "points.tcl", CASES / "lib_twin"),
                 "2 drawn cells", CAP_CELL, "cap_twin")


def test_missing_points_file_fails(tmp_path):
    assert_fails(run(tmp_path / "none.tcl"), "cannot read")


def test_missing_libdir_fails(tmp_path):
    assert_fails(run(BASE / "points.tcl", tmp_path / "none"), "no folder")


def test_drawn_cell_without_header_call_fails(tmp_path):
    lib = tmp_path / "lib"
    lib.mkdir()
    (lib / "pa.spice").write_text(".subckt pa DA DB GA GB S B\n.ends pa\n")
    (lib / f"{CAP_CELL}.spice").write_text((BASE / "lib" / f"{CAP_CELL}.spice").read_text())
    assert_fails(run(BASE / "points.tcl", lib), "pa.spice has no header call")


def test_example_without_parent_fails():
    assert_fails(run(BASE / "points.tcl", BASE / "lib", CASES / "examples_no_parent"),
                 "solo/layout.tcl", "0 sic::parent calls")


def test_the_project_points_parse():
    calls = points.read_points(ROOT / "lib" / "points.tcl")
    assert len(calls) >= 6
    assert {cmd for _, _, cmd, _ in calls} == set(points.COMMANDS)
    parents = points.example_parents(ROOT / "examples")
    assert ("pair_tail", "example parent cell (examples/pair_tail/layout.tcl)") in parents
