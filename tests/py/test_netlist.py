"""Tests of the symbols' subcircuits in a placing schematic's netlist (issue 9, section 1):
tools/netlist.sh on the cases of tests/cases/netlist/, and the committed symbols/.

A symbol that sicmatch writes carries spice_sym_def, which makes xschem copy NAME.spice
(beside the symbol on XSCHEM_LIBRARY_PATH) into the netlist of any schematic that places
it. Without it xschem writes an empty `.subckt NAME ... .ends`, which ngspice simulates
as nothing and netgen matches against any layout. These tests fail when xschem is not on
PATH.
"""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
NETLIST = ROOT / "tools" / "netlist.sh"
CASES = ROOT / "tests" / "cases" / "netlist"
SYMBOLS = ROOT / "symbols"


def netlist(out, sch, rc=CASES / "xschemrc", extra=()):
    assert shutil.which("xschem"), "xschem is not on PATH: the netlist tests cannot run"
    env = {**os.environ, "HOME": str(out / "home")}
    return subprocess.run([str(NETLIST), str(rc), str(out), str(sch), *extra],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def body(text, name):
    """The device lines of .subckt NAME ... .ends in text."""
    m = re.search(rf"^\.subckt {name} .*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    assert m, f"no .subckt {name}"
    return [ln for ln in m.group(1).splitlines() if ln.strip() and not ln.startswith("*")]


def test_placed_symbol_brings_its_devices(tmp_path):
    proc = netlist(tmp_path, CASES / "place_inp.sch")
    assert proc.returncode == 0, proc.stderr
    text = (tmp_path / "place_inp.spice").read_text()
    assert re.search(r"^x1 da db ga gb s vdd inp$", text, re.M)
    devices = body(text, "inp")
    # the committed subcircuit, device for device: 4 dummies' lines (the two at the
    # left end beside the balancing DB strip), A and B
    assert devices == body((SYMBOLS / "inp.spice").read_text(), "inp")
    assert len(devices) == 6
    assert all("sky130_fd_pr__pfet_g5v0d10v5" in d for d in devices)


def test_symbol_without_its_subcircuit_file_fails(tmp_path):
    proc = netlist(tmp_path, CASES / "place_ghost.sch")
    assert proc.returncode == 1
    assert "subcircuit file (spice_sym_def) was not found" in proc.stderr
    assert not (tmp_path / "place_ghost.spice").exists()


def test_missing_schematic_fails(tmp_path):
    proc = netlist(tmp_path, CASES / "no_such.sch")
    assert proc.returncode == 1
    assert "no such schematic" in proc.stderr


def test_missing_rcfile_fails(tmp_path):
    proc = netlist(tmp_path, CASES / "place_inp.sch", rc=CASES / "no_such_xschemrc")
    assert proc.returncode == 1
    assert "no such xschemrc" in proc.stderr


def test_usage(tmp_path):
    proc = netlist(tmp_path, CASES / "place_inp.sch", extra=("surplus",))
    assert proc.returncode == 2
    assert "usage" in proc.stderr


def sym_pins(text):
    return re.findall(r"^B 5 [^{]*\{name=(\S+) ", text, re.M)


@pytest.mark.parametrize("sym", sorted(p.name for p in SYMBOLS.glob("*.sym")))
def test_committed_symbol_carries_its_subcircuit(sym):
    name = sym[:-4]
    text = (SYMBOLS / sym).read_text()
    assert f'spice_sym_def="tcleval([read_data_nonewline [abs_sym_path {name}.spice]])"' in text
    spice = (SYMBOLS / f"{name}.spice").read_text()
    m = re.search(rf"^\.subckt {name} (.*)$", spice, re.M)
    assert m, f"symbols/{name}.spice has no .subckt {name}"
    assert m.group(1).split() == sym_pins(text)
    assert body(spice, name), f"symbols/{name}.spice: .subckt {name} is empty"
