"""Tests of tools/block_netlist.py, the check of a block's schematic netlist, on the cases
of tests/cases/block_netlist/: good.spice (a top blk, a child, a primitive's subcircuit,
kit devices), each other case good.spice with one fault. The kit is $PDK_ROOT's (default
/opt/pdk); a kit folder without model files must fail.
"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "block_netlist.py"
CASES = ROOT / "tests" / "cases" / "block_netlist"


def run(netlist, top="blk", *extra):
    return subprocess.run([sys.executable, str(TOOL), str(netlist), "--top", top, *extra],
                          capture_output=True, text=True, timeout=60)


def assert_fails(proc, code, *words):
    assert proc.returncode == code, proc.stdout + proc.stderr
    assert proc.stdout == ""
    assert proc.stderr.rstrip().endswith("FAIL"), proc.stderr
    for w in words:
        assert w in proc.stderr, proc.stderr


def test_good_block_passes():
    proc = run(CASES / "good.spice")
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.rstrip().endswith("PASS")
    assert "3 subcircuits from .subckt blk, 7 device lines" in proc.stdout
    assert "sky130_fd_pr__nfet_g5v0d10v5 1" in proc.stdout
    assert "sky130_fd_pr__pfet_g5v0d10v5 2" in proc.stdout


def test_ideal_elements_outside_the_block_pass():
    # a bench's sources and an unreached subcircuit with a resistor are not the block's
    proc = run(CASES / "ideal_outside.spice")
    assert proc.returncode == 0, proc.stderr


@pytest.mark.parametrize("case, words", [
    ("question_line.spice", ["'?'", "line 21"]),
    ("question_attr.spice", ["'?'", "W=?"]),
    ("ideal_r_top.spice", ["ideal element (R)", "in .subckt blk"]),
    ("ideal_v_child.spice", ["ideal element (V)", "in .subckt child"]),
    ("mos_line.spice", ["a device outside the kit's subcircuits (M)"]),
    ("include_line.spice", ["a control line inside the block", ".include"]),
    ("unknown_model.spice", ["childx is no subcircuit of the netlist and no kit device"]),
    ("kit_pins.spice", ["3 nodes for the kit's sky130_fd_pr__nfet_g5v0d10v5 of 4 pins"]),
    ("subckt_pins.spice", ["3 nodes for .subckt child of 4 pins"]),
])
def test_a_fault_in_the_block_fails(case, words):
    assert_fails(run(CASES / case), 1, *words)


@pytest.mark.parametrize("case, words", [
    ("empty.spice", ["the file is empty"]),
    ("no_such.spice", ["cannot read it"]),
    ("no_ends.spice", [".subckt prim has no .ends"]),
    ("defined_twice.spice", ["subcircuit prim is defined twice"]),
    ("calls_itself.spice", ["subcircuit child calls itself"]),
])
def test_garbled_or_missing_netlist_cannot_run(case, words):
    assert_fails(run(CASES / case), 2, *words)


def test_missing_top_cannot_run():
    assert_fails(run(CASES / "good.spice", "irs_amp"), 2, "no .subckt irs_amp")


def test_kit_without_models_cannot_run(tmp_path):
    assert_fails(run(CASES / "good.spice", "blk", "--kit", str(tmp_path)), 2,
                 "no .subckt sky130_fd_pr__*")
