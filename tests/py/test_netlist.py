"""Tests of the symbols' subcircuits in a placing schematic's netlist (issue 9, section 1):
tools/netlist.sh on the cases of tests/cases/netlist/, and the committed symbols/; and of
the symbols' pins in xschem (issue 10): a pin at each pin box of every committed symbol
joins it, so that no pin of a placed symbol floats.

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


def test_undriven_gate_fails(tmp_path):
    # a gate pin is dir=in, as the kit's MOS symbols' G: a gate net that nothing drives
    # (labels alone) is an xschem error (undriven node), and no netlist
    proc = netlist(tmp_path, CASES / "place_inp_undriven.sch")
    assert proc.returncode == 1
    assert "xschem failed" in proc.stderr
    assert not (tmp_path / "place_inp_undriven.spice").exists()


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


def pin_boxes(text):
    """(name, x, y, dir) of each pin box of a symbol, in file order."""
    out = []
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$", text, re.M):
        x0, y0, x1, y1 = map(float, m.group(1, 2, 3, 4))
        name = re.search(r"name=(\S+)", m.group(5)).group(1)
        d = re.search(r"dir=(\S+)", m.group(5))
        out.append((name, (x0 + x1) / 2, (y0 + y1) / 2, d.group(1) if d else None))
    return out


def place(tmp_path, sym, shift=0.0):
    """Netlists a schematic that places symbols/SYM at the origin and a pin of the
    schematic (ipin on a dir=in pin, iopin on the others) labelled n_PIN on each pin
    end, moved by SHIFT units in x; returns the pin names and the nets of x1 in pin
    order, or the failed run of tools/netlist.sh."""
    name = sym[:-4]
    pins = pin_boxes((SYMBOLS / sym).read_text())
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{sym}}} 0 0 0 0 {{name=x1}}"]
    for i, (p, x, y, d) in enumerate(pins):
        kind = "ipin" if d == "in" else "iopin"
        lines.append(f"C {{devices/{kind}.sym}} {x + shift:g} {y:g} 0 0 {{name=p{i} lab=n_{p}}}")
    sch = tmp_path / f"place_{name}.sch"
    sch.write_text("\n".join(lines) + "\n")
    proc = netlist(tmp_path, sch)
    if proc.returncode != 0:
        return proc
    text = (tmp_path / f"place_{name}.spice").read_text()
    m = re.search(rf"^x1 (.*) {name}$", text, re.M)
    assert m, f"no x1 line for {name}"
    return [p for p, *_ in pins], m.group(1).split()


@pytest.mark.parametrize("sym", sorted(p.name for p in SYMBOLS.glob("*.sym")))
def test_committed_symbol_pins_connect(tmp_path, sym):
    # every pin reaches the schematic pin placed on its box: no floating pin, and the
    # nets follow the .subckt order
    got = place(tmp_path, sym)
    assert isinstance(got, tuple), got.stderr
    pins, nets = got
    assert nets == [f"n_{p}" for p in pins]


def test_pin_off_its_box_floats(tmp_path):
    # the check above sees a floating pin: schematic pins placed 10 units off leave every
    # pin of x1 on a net of its own that xschem names (net1, net2, ...)
    pins, nets = place(tmp_path, "cap_small.sym", shift=10)
    assert len(nets) == len(pins) == 3
    assert all(re.fullmatch(r"net\d+", n) for n in nets), nets


def test_gate_off_its_box_fails(tmp_path):
    # a floating gate (dir=in, nothing drives it) stops xschem: no netlist
    proc = place(tmp_path, "mirror_small.sym", shift=10)
    assert not isinstance(proc, tuple)
    assert proc.returncode == 1 and "xschem failed" in proc.stderr
