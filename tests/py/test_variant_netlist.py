"""Tests of tools/variant_netlist.py (a layout variant's schematic netlist) on the cases
of tests/cases/variant_netlist/: the exchange of one placed cell, pins that differ, and
missing, empty or garbled inputs, which fail."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "variant_netlist.py"
CASES = ROOT / "tests" / "cases" / "variant_netlist"


def run(tmp_path, netlist="blk.spice", cell="c2.spice", swap="c1=c2", top="blk"):
    out = tmp_path / "blk_v.spice"
    proc = subprocess.run([sys.executable, str(TOOL), str(CASES / netlist), "--top", top,
                           "--name", "blk_v", "--swap", swap, "--cell", str(CASES / cell),
                           "-o", str(out)], capture_output=True, text=True, timeout=60)
    return proc, out


def test_the_cell_is_exchanged(tmp_path):
    proc, out = run(tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.rstrip().endswith("PASS")
    lines = [l for l in out.read_text().splitlines() if l and not l.startswith("*")]
    assert lines[0] == ".subckt blk_v a b vss"
    assert "X1 a b vss c2" in lines
    assert ".subckt c2 p q s" in lines and "XA p q s s sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 m=2" in lines
    assert not any(l.lower().startswith(".subckt c1") for l in lines)
    # the block's own .ends: bare as xschem writes it, or naming the variant
    assert lines[3] in (".ends", ".ends blk_v")
    # the kit device line is kept as it was
    assert "XM1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5" in lines


@pytest.mark.parametrize("kw, code, words", [
    ({"cell": "c2_pins_swapped.spice"}, 1, "c2 has pins q p s, c1 has p q s"),
    ({"netlist": "no_such.spice"}, 2, "no_such.spice"),
    ({"cell": "empty.spice"}, 2, "is empty"),
    ({"cell": "c2_no_ends.spice"}, 2, "has no .ends"),
    ({"netlist": "blk_no_instance.spice"}, 2, "places no c1"),
    ({"top": "nokit"}, 2, "no .subckt nokit"),
    ({"swap": "c1"}, 2, "not OLD=NEW"),
    ({"swap": "c9=c2"}, 2, "no .subckt c9"),
])
def test_fails(tmp_path, kw, code, words):
    proc, out = run(tmp_path, **kw)
    assert proc.returncode == code, proc.stdout + proc.stderr
    assert words in proc.stderr and proc.stderr.rstrip().endswith("FAIL")
    assert not out.exists()
