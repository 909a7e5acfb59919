"""Tests of the trimdac block's sources (blocks/trimdac/): sizes.tcl is the one source of
every size, read by points.tcl (the unit array's call), by the schematic's tcleval
attributes and by the dnl bench (ibias); a missing entry fails; the committed symbols/
equal the views that points.tcl writes; the netlist of trimdac.sch has the block's pins,
the unit array's committed subcircuit, no ideal element, and the steering of the plan
(architecture, section 4): bit k's 2^k units go to iout_p when b[k] is high and to
iout_n when it is low, through PMOS switches driven by the block's own inverters.

They run tclsh (the library writes .sym and .spice without Magic) and xschem
(tools/netlist.sh); each fails when its tool is not on PATH.
"""

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

import blockkit

ROOT = pathlib.Path(__file__).resolve().parents[2]
BLOCK = ROOT / "blocks" / "trimdac"
SIZES = BLOCK / "sizes.tcl"
POINTS = BLOCK / "points.tcl"
BENCHES = [ROOT / "benches" / "tb_trimdac_dnl.sch", ROOT / "benches" / "tb_trimdac_unit.sch"]
PINS = "iout_p iout_n b0 b1 b2 b3 b4 b5 ibias vdd vss"
KIT_SYMBOL = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\} \S+ \S+ \S+ \S+ \{(.*?)\}$", re.M | re.S)
SIZE_REF = re.compile(r"^tcleval\(\$trimdac::size\((\w+)\)\)$")


_block = blockkit.Block("trimdac", "trimdac", "trimdac", SIZES, POINTS, BLOCK)
tool, read_sizes, draw = _block.tool, _block.read_sizes, _block.draw
netlist, without = _block.netlist, _block.without
subckts = blockkit.subckts


def kit_instances():
    """[(instance name, symbol, {attribute: value})] of every kit device of trimdac.sch."""
    found = []
    for m in KIT_SYMBOL.finditer((BLOCK / "trimdac.sch").read_text()):
        attrs = dict(re.findall(r"(\w+)=(\"[^\"]*\"|\S+)", m.group(2)))
        found.append((attrs["name"], m.group(1), attrs))
    return found


@pytest.fixture(scope="module")
def block_netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("trimdac_netlist")
    proc = netlist(out)
    assert proc.returncode == 0, proc.stderr
    return out / "trimdac.spice"


def devices(netlist_path):
    """{instance: (nodes, model)} of the kit devices inside .subckt trimdac."""
    out = {}
    for ln in subckts(netlist_path.read_text())["trimdac"][1]:
        tok = ln.split()
        if tok[0].startswith("XM"):
            out[tok[0]] = (tok[1:5], tok[5])
    return out


def test_sizes_file_form():
    lines = SIZES.read_text().splitlines()
    assert lines[0].startswith("# ") and "hand-written" in lines[0]
    body = [ln for ln in lines[1:] if ln.strip() and not ln.startswith("#")]
    assert body[0] == "namespace eval trimdac {}"
    names = []
    for ln in body[1:]:
        m = re.match(r"^set trimdac::size\((\w+)\) (\{[^}]*\}|\S+)\s+;# \S.*$", ln)
        assert m, f"not a `set trimdac::size(NAME) VALUE ;# unit, meaning` line: {ln}"
        names.append(m.group(1))
    assert len(names) == len(set(names)), "an entry is set twice"
    assert sorted(names) == sorted(read_sizes())


def test_every_entry_is_read_and_every_size_read_is_an_entry():
    read = set(re.findall(r"\[trimdac::size_of (\w+)\]", POINTS.read_text()))
    for sch in [BLOCK / "trimdac.sch", *BENCHES]:
        read |= set(re.findall(r"\$trimdac::size\((\w+)\)", sch.read_text()))
    entries = set(read_sizes())
    assert read - entries == set(), "read, and no entry of sizes.tcl"
    assert entries - read == set(), "entries of sizes.tcl that nothing reads"


def test_the_unit_array_is_64_units_of_at_least_70_um2_in_8_rows():
    sizes = read_sizes()
    ratio = [int(v) for v in sizes["unit_ratio"].split()]
    assert ratio == [1, 1, 2, 4, 8, 16, 32]
    assert int(sizes["unit_rows"]) == 8, "a near-square array: 8 rows of 8 units"
    area = float(sizes["unit_w"]) * float(sizes["unit_l"]) * int(sizes["unit_nf"])
    assert area >= 70.0, "design review DR-9: at least 70 um2 of NMOS gate per unit"


def test_kit_devices_take_every_size_from_sizes_tcl():
    instances = kit_instances()
    assert len(instances) == 36
    for name, sym, attrs in instances:
        for key in ("W", "L"):
            assert SIZE_REF.match(attrs[key]), f"{name}: {key}={attrs[key]}"
        assert attrs["mult"] == "1", f"{name}: mult={attrs['mult']}"


def test_netlist_has_the_interface_and_no_ideal_element(block_netlist):
    nets = subckts(block_netlist.read_text())
    assert " ".join(nets["trimdac"][0]) == PINS
    proc = subprocess.run([sys.executable, str(ROOT / "tools" / "block_netlist.py"),
                           str(block_netlist), "--top", "trimdac"],
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    assert "2 subcircuits from .subckt trimdac" in proc.stdout


def test_netlist_holds_the_committed_unit_array(block_netlist):
    nets = subckts(block_netlist.read_text())
    committed = subckts((BLOCK / "symbols" / "trimdac_units.spice").read_text())
    assert nets["trimdac_units"] == committed["trimdac_units"]
    calls = [ln.split() for ln in nets["trimdac"][1] if ln.split()[-1] == "trimdac_units"]
    assert len(calls) == 1
    # D0 and G on ibias (the reference unit, diode-connected); D1..D6 on db0..db5; S, B on vss
    assert calls[0][1:-1] == ["ibias", "db0", "db1", "db2", "db3", "db4", "db5",
                              "ibias", "vss", "vss"]


def test_each_bit_steers_its_units_by_its_own_inverters(block_netlist):
    sizes = read_sizes()
    dev = devices(block_netlist)
    assert len(dev) == 36
    pfet, nfet = "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5"
    for k in range(6):
        # inverter 1: b[k] -> bn[k]; inverter 2: bn[k] -> bp[k] (D G S B)
        assert dev[f"XMIP1_{k}"] == ([f"bn{k}", f"b{k}", "vdd", "vdd"], pfet)
        assert dev[f"XMIN1_{k}"] == ([f"bn{k}", f"b{k}", "vss", "vss"], nfet)
        assert dev[f"XMIP2_{k}"] == ([f"bp{k}", f"bn{k}", "vdd", "vdd"], pfet)
        assert dev[f"XMIN2_{k}"] == ([f"bp{k}", f"bn{k}", "vss", "vss"], nfet)
        # b[k] high: bn[k] low turns MSP on (db[k] to iout_p), bp[k] high holds MSN off
        assert dev[f"XMSP{k}"] == ([f"db{k}", f"bn{k}", "iout_p", "vdd"], pfet)
        assert dev[f"XMSN{k}"] == ([f"db{k}", f"bp{k}", "iout_n", "vdd"], pfet)
    # the sizes of sizes.tcl on every line
    text = block_netlist.read_text()
    keys = {"XMSP": "sw", "XMSN": "sw", "XMIP": "invp", "XMIN": "invn"}
    for name in dev:
        line = re.search(rf"^{name} .*$", text, re.M).group(0)
        got = dict(re.findall(r" (W|L)=(\S+)", line))
        key = keys[name[:4]]
        assert float(got["W"]) == float(sizes[f"{key}_w"]), name
        assert float(got["L"]) == float(sizes[f"{key}_l"]), name


def test_committed_symbols_equal_the_drawn_views(tmp_path):
    views = tmp_path / "views"
    proc = draw(views)
    assert proc.returncode == 0, proc.stderr
    drawn = sorted(p.name for p in views.iterdir())
    committed = sorted(p.name for p in (BLOCK / "symbols").iterdir())
    assert drawn == committed == ["trimdac_units.spice", "trimdac_units.sym"]
    for name in drawn:
        assert (views / name).read_text() == (BLOCK / "symbols" / name).read_text(), name


def test_missing_entry_fails_the_points(tmp_path):
    block = tmp_path / "trimdac"
    block.mkdir()
    shutil.copy(POINTS, block)
    without(SIZES, block / "sizes.tcl", "unit_ratio")
    proc = draw(tmp_path / "out", block / "points.tcl")
    assert proc.returncode != 0
    assert "no entry trimdac::size(unit_ratio)" in proc.stderr
    assert not (tmp_path / "out" / "trimdac_units.spice").exists()


def test_missing_entry_fails_the_netlist_check(tmp_path):
    block = tmp_path / "blocks" / "trimdac"
    shutil.copytree(BLOCK, block)
    without(SIZES, block / "sizes.tcl", "sw_w")
    out = tmp_path / "out"
    proc = netlist(out, block)
    assert proc.returncode == 0, proc.stderr
    assert re.search(r"^XMSP0 .* W=\?$", (out / "trimdac.spice").read_text(), re.M)
    proc = subprocess.run([sys.executable, str(ROOT / "tools" / "block_netlist.py"),
                           str(out / "trimdac.spice"), "--top", "trimdac"],
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 1
    assert "'?'" in proc.stderr and proc.stderr.rstrip().endswith("FAIL")
