"""Tests of the irs_amp block's sources (blocks/irs_amp/): sizes.tcl is the one source of
every size, read by points.tcl (the primitives' calls) and by the schematics' tcleval
attributes; a missing entry fails both ways; the committed symbols/ equal the views that
points.tcl writes; the netlist of irs_amp.sch carries the sizes of sizes.tcl, the pins of
the block's interface, the primitives' committed subcircuits, and no ideal element.

They run tclsh (the library writes .sym and .spice without Magic, the same texts as
Magic writes), xschem (tools/netlist.sh) and Magic (tools/make_block.tcl); each fails
when its tool is not on PATH.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

import blockkit

ROOT = pathlib.Path(__file__).resolve().parents[2]
BLOCK = ROOT / "blocks" / "irs_amp"
SIZES = BLOCK / "sizes.tcl"
POINTS = BLOCK / "points.tcl"
SCHEMATICS = ["ccii", "tia", "bias", "irs_amp"]
PINS = {
    "irs_amp": "y1 y2 outp outn iout_p iout_n vdd vss",
    "ccii": "y x z iref vdd vss",
    "tia": "inn inp out iref vdd vss",
    "bias": "ir1 ir2 ir3 ir4 vdd vss",
}
KIT_SYMBOL = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\} \S+ \S+ \S+ \S+ \{(.*?)\}$", re.M | re.S)
SIZE_REF = re.compile(r"^tcleval\(\$irs::size\((\w+)\)\)$")


_block = blockkit.Block("irs_amp", "irs", "irs_amp", SIZES, POINTS, BLOCK)
tool, read_sizes, draw = _block.tool, _block.read_sizes, _block.draw
netlist, without = _block.netlist, _block.without
subckts = blockkit.subckts


def kit_instances():
    """[(schematic, instance name, symbol, {attribute: value})] of every kit device placed."""
    found = []
    for sch in SCHEMATICS:
        text = (BLOCK / f"{sch}.sch").read_text()
        for m in KIT_SYMBOL.finditer(text):
            attrs = dict(re.findall(r"(\w+)=(\"[^\"]*\"|\S+)", m.group(2)))
            found.append((sch, attrs["name"], m.group(1), attrs))
    return found


@pytest.fixture(scope="module")
def block_netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("irs_amp_netlist")
    proc = netlist(out)
    assert proc.returncode == 0, proc.stderr
    return out / "irs_amp.spice"


def test_sizes_file_form():
    lines = SIZES.read_text().splitlines()
    assert lines[0].startswith("# ") and "sizing/size_irs.py" in lines[0]
    body = [ln for ln in lines[1:] if ln.strip() and not ln.startswith("#")]
    assert body[0] == "namespace eval irs {}"
    names = []
    for ln in body[1:]:
        m = re.match(r"^set irs::size\((\w+)\) (\{[^}]*\}|\S+)\s+;# \S.*$", ln)
        assert m, f"not a `set irs::size(NAME) VALUE ;# unit, meaning` line: {ln}"
        names.append(m.group(1))
    assert len(names) == len(set(names)), "an entry is set twice"
    assert sorted(names) == sorted(read_sizes())


def test_every_entry_is_read_and_every_size_read_is_an_entry():
    read = set(re.findall(r"\[irs::size_of (\w+)\]", POINTS.read_text()))
    for sch in SCHEMATICS:
        read |= set(re.findall(r"\$irs::size\((\w+)\)", (BLOCK / f"{sch}.sch").read_text()))
    entries = set(read_sizes())
    assert read - entries == set(), "read, and no entry of sizes.tcl"
    assert entries - read == set(), "entries of sizes.tcl that nothing reads"


def test_points_take_every_size_from_sizes_tcl():
    text = re.sub(r"\\\n\s*", " ", POINTS.read_text())
    calls = [ln for ln in text.splitlines() if ln.startswith("sic::")]
    assert len(calls) == 12
    for call in calls:
        for opt in ("-w", "-l", "-nf"):
            m = re.search(rf" {opt} (\S+)", call)
            if m:
                assert re.match(rf" {opt} \[irs::size_of \w+\]", call[m.start():]), call
        m = re.search(r" -ratio (\{[^}]*\}|\[[^\]]*\])", call)
        if m and not m.group(1).startswith("[irs::size_of "):
            # a literal ratio only for equal branches (a matched pair of one unit each)
            assert set(m.group(1).strip("{}").split()) == {"1"}, call


def test_kit_devices_take_every_size_from_sizes_tcl():
    instances = kit_instances()
    assert len(instances) == 24
    for sch, name, sym, attrs in instances:
        keys = {"cap_mim_m3_1": ["W", "L"]}.get(sym, ["L"] if sym.startswith("res_") else ["W", "L"])
        for key in keys:
            assert SIZE_REF.match(attrs[key]), f"{sch}.sch {name}: {key}={attrs[key]}"
        mult = attrs.get("mult", attrs.get("MF", "1"))
        assert mult == "1" or SIZE_REF.match(mult), f"{sch}.sch {name}: mult={mult}"


def test_netlist_carries_the_sizes_of_sizes_tcl(block_netlist):
    sizes = read_sizes()
    nets = subckts(block_netlist.read_text())
    checked = 0
    for sch, name, sym, attrs in kit_instances():
        line = [ln for ln in nets[sch][1] if ln.split()[0] == f"X{name}"]
        assert len(line) == 1, f"{sch}: X{name}"
        got = dict(re.findall(r" (W|L|mult)=(\S+)", line[0]))
        for key in ("W", "L", "mult"):
            ref = SIZE_REF.match(attrs.get(key, ""))
            if ref:
                assert float(got[key]) == float(sizes[ref.group(1)]), f"X{name} {key}"
                checked += 1
    assert checked == 46


def test_netlist_has_the_interface_and_no_ideal_element(block_netlist):
    nets = subckts(block_netlist.read_text())
    for name, pins in PINS.items():
        assert " ".join(nets[name][0]) == pins
    proc = subprocess.run([sys.executable, str(ROOT / "tools" / "block_netlist.py"),
                           str(block_netlist), "--top", "irs_amp"],
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    assert "16 subcircuits from .subckt irs_amp" in proc.stdout


def test_netlist_holds_the_committed_primitives(block_netlist):
    nets = subckts(block_netlist.read_text())
    for spice in sorted((BLOCK / "symbols").glob("*.spice")):
        committed = subckts(spice.read_text())[spice.stem]
        assert nets[spice.stem] == committed, spice.name


def test_committed_symbols_equal_the_drawn_views(tmp_path):
    views = tmp_path / "views"
    proc = draw(views)
    assert proc.returncode == 0, proc.stderr
    drawn = sorted(p.name for p in views.iterdir())
    committed = sorted(p.name for p in (BLOCK / "symbols").iterdir())
    assert drawn == committed
    assert len(drawn) == 24
    for name in drawn:
        assert (views / name).read_text() == (BLOCK / "symbols" / name).read_text(), name


def test_missing_entry_fails_the_points(tmp_path):
    block = tmp_path / "irs_amp"
    block.mkdir()
    shutil.copy(POINTS, block)
    without(SIZES, block / "sizes.tcl", "pmir_ratio")
    proc = draw(tmp_path / "out", block / "points.tcl")
    assert proc.returncode != 0
    assert "no entry irs::size(pmir_ratio)" in proc.stderr
    # the calls before it drew; the mirror P and every call after it did not
    assert not (tmp_path / "out" / "irs_pmir.spice").exists()
    assert not (tmp_path / "out" / "irs_vocm.spice").exists()


def test_missing_entry_fails_the_netlist_check(tmp_path):
    block = tmp_path / "blocks" / "irs_amp"
    shutil.copytree(BLOCK, block)
    without(SIZES, block / "sizes.tcl", "x_w")
    out = tmp_path / "out"
    proc = netlist(out, block)
    assert proc.returncode == 0, proc.stderr
    assert re.search(r"^XMX .* W=\?$", (out / "irs_amp.spice").read_text(), re.M)
    proc = subprocess.run([sys.executable, str(ROOT / "tools" / "block_netlist.py"),
                           str(out / "irs_amp.spice"), "--top", "irs_amp"],
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 1
    assert "'?'" in proc.stderr and proc.stderr.rstrip().endswith("FAIL")


MAGIC_RC = pathlib.Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A" / "libs.tech" \
    / "magic" / "sky130A.magicrc"


def make_block(env_points, outdir):
    env = {k: v for k, v in os.environ.items() if k not in ("SIC_POINTS", "SIC_OUTDIR")}
    if env_points is not None:
        env["SIC_POINTS"] = str(env_points)
    env["SIC_OUTDIR"] = str(outdir)
    return subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC),
                           str(ROOT / "tools" / "make_block.tcl")],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=300,
                          stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("case, words", [
    ("unset", ["make_block: SIC_POINTS is not set"]),
    ("no_file", ["no_such_points.tcl: no such file"]),
    ("missing_entry", ["no entry irs::size(npair_w)"]),
])
def test_make_block_fails(tmp_path, case, words):
    points = None
    if case == "no_file":
        points = tmp_path / "no_such_points.tcl"
    elif case == "missing_entry":
        block = tmp_path / "irs_amp"
        block.mkdir()
        shutil.copy(POINTS, block)
        without(SIZES, block / "sizes.tcl", "npair_w")
        points = block / "points.tcl"
    proc = make_block(points, tmp_path / "out")
    assert proc.returncode == 1, proc.stdout + proc.stderr
    for w in words:
        assert w in proc.stdout + proc.stderr
    assert not list((tmp_path / "out").glob("*.mag"))
