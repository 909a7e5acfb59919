"""Tests of the trimdac layout (blocks/trimdac/layout.tcl): it draws trimdac.mag and
trimdac_sbs.mag with the block's pins as ports in the schematic's order, each labelled on
metal in the top cell; trimdac places the 8-row centroid array, trimdac_sbs the
side-by-side one; the metal2 links' collision check (just past each limit, both orders)
and the nearest-track pick; tools/make_block.tcl runs a block's layout.tcl after its
points.tcl and fails on a layout.tcl that fails.

They run Magic (the layout, tools/make_block.tcl) and tclsh (the procs alone); each fails
when its tool is not on PATH. DRC and LVS of the two cells are the sign-off's.
"""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
LAYOUT = ROOT / "blocks" / "trimdac" / "layout.tcl"
MAGIC_RC = pathlib.Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A" / "libs.tech" \
    / "magic" / "sky130A.magicrc"
PINS = "iout_p iout_n b0 b1 b2 b3 b4 b5 ibias vdd vss".split()
METALS = {"metal1", "metal2", "metal3", "metal4", "metal5"}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH: the trimdac layout tests cannot run"
    return path


def magic(script, outdir, env_extra=None):
    env = {k: v for k, v in os.environ.items() if k not in ("SIC_POINTS", "SIC_OUTDIR")}
    env["SIC_OUTDIR"] = str(outdir)
    env.update(env_extra or {})
    return subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC),
                           str(script)], capture_output=True, text=True, env=env, cwd=ROOT,
                          timeout=300, stdin=subprocess.DEVNULL)


def ports(mag):
    """[(index, name, layer)] of the port labels of a .mag, in port order."""
    out, last = [], None
    for line in mag.read_text().splitlines():
        m = re.match(r"^[rf]label (\S+) (?:\S+ )*?(\S+)$", line)
        if m:
            last = (m.group(1), m.group(2))
            continue
        m = re.match(r"^port (\d+) ", line)
        if m and last:
            out.append((int(m.group(1)), last[1], last[0]))
    return sorted(out)


def uses(mag):
    return re.findall(r"^use (\S+) ", mag.read_text(), re.M)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("trimdac")
    proc = magic(LAYOUT, out)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "trimdac: drew trimdac and trimdac_sbs" in proc.stdout, proc.stdout + proc.stderr
    out.joinpath("stdout.txt").write_text(proc.stdout)
    return out


def test_every_band_of_trimdac_lies_on_a_drain_track(drawn):
    # the 8-row array has a track of every drain in every row: each bit's switch source
    # track lies on one of its drain's tracks (one straight metal2 link)
    assert "trimdac: trimdac: 6 of 6 bands on a drain track" in (drawn / "stdout.txt").read_text()


@pytest.mark.parametrize("cell", ["trimdac", "trimdac_sbs"])
def test_ports_in_the_schematics_order_on_metal(drawn, cell):
    p = ports(drawn / f"{cell}.mag")
    assert [(i, n) for i, n, _ in p] == list(enumerate(PINS, 1))
    assert all(layer in METALS for _, _, layer in p), p


@pytest.mark.parametrize("cell, array, call", [
    ("trimdac", "trimdac_units", "-pattern centroid -rows 8"),
    ("trimdac_sbs", "trimdac_units_sbs", "-pattern sidebyside"),
])
def test_each_cell_places_its_array(drawn, cell, array, call):
    # per bit one switch pair and two inverters (trimdac.sch: MSPk, MSNk; MIP1_k, MIN1_k;
    # MIP2_k, MIN2_k)
    placed = uses(drawn / f"{cell}.mag")
    assert placed.count(array) == 1, placed
    assert not ({"trimdac_units", "trimdac_units_sbs"} - {array}) & set(placed), placed
    assert placed.count("dac_sw") == 6 and placed.count("dac_invn") == 12 \
        and placed.count("dac_invp") == 12, placed
    header = (drawn / f"{array}.spice").read_text().splitlines()[1]
    assert call in header, header


def test_the_two_arrays_differ_only_in_the_pattern(drawn):
    a = (drawn / "trimdac_units.spice").read_text().splitlines()[1]
    b = (drawn / "trimdac_units_sbs.spice").read_text().splitlines()[1]
    strip = lambda s: re.sub(r"-pattern \S+|-rows \d+|-name \S+", "", s).split()
    assert strip(a) == strip(b)


def procs(script):
    """Runs SCRIPT in tclsh after the layout's procs (trimdac_procs_only)."""
    text = f"set ::trimdac_procs_only 1\nsource {{{LAYOUT}}}\n{script}\n"
    return subprocess.run([tool("tclsh")], input=text, capture_output=True, text=True,
                          cwd=ROOT, timeout=60)


@pytest.mark.parametrize("lines, collide", [
    ("{a 0 1 0} {b 0 1 0.44}", False),        # 0.14 um of metal2 between the lines
    ("{a 0 1 0} {b 0 1 0.435}", True),        # just past: 0.135 um
    ("{b 0 1 0.435} {a 0 1 0}", True),        # the same, the other order
    ("{a 0 1 0} {b 1.54 2 0}", False),        # ends 0.2 um past: 0.14 um between them
    ("{a 0 1 0} {b 1.535 2 0}", True),        # just past in x
    ("{b 1.535 2 0} {a 0 1 0}", True),
    ("{a 0 1 0} {a 0 1 0.1}", False),         # one net
])
def test_check_lines(lines, collide):
    proc = procs(f"puts [catch {{trimdac::check_lines {{{lines}}}}} e]\nputs $e")
    assert proc.returncode == 0, proc.stderr
    caught, msg = proc.stdout.splitlines()[:2]
    assert caught == ("1" if collide else "0"), proc.stdout
    if collide:
        assert "collide" in msg


@pytest.mark.parametrize("ys, y, want", [
    ("{1 2 5}", "3.6", "5"),
    ("{5 2 1}", "3.4", "2"),
    ("{2 5}", "3.5", "2"),      # a tie: the first listed
    ("{5 2}", "3.5", "5"),
])
def test_nearest(ys, y, want):
    proc = procs(f"puts [trimdac::nearest {ys} {y}]")
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.strip() == want


def test_centres_of_a_missing_layer_fail():
    proc = procs("puts [catch {trimdac::centres {G {{metal1 0 0 1 1}}} G} e]\nputs $e")
    assert proc.stdout.splitlines() == ["1", "trimdac: pin G has no metal2 label"]


def test_make_block_runs_the_layout_after_the_points(tmp_path):
    block = tmp_path / "blk"
    block.mkdir()
    (block / "points.tcl").write_text(
        "sic::pair -dev nfet_g5v0d10v5 -w 1 -l 0.5 -nf 2 -pattern ABBA -name blk_pair\n")
    (block / "layout.tcl").write_text(
        "if {![file isfile [file join [sic::outdir] blk_pair.mag]]} { error \"no pair\" }\n"
        "set p [sic::pins blk_pair]\n"
        "sic::parent -name blk -place {{blk_pair 0 0 N}} -pins DA -labels "
        "[list [concat [lindex [dict get $p DA] 0] DA]]\n")
    proc = magic(ROOT / "tools" / "make_block.tcl", tmp_path / "out",
                 {"SIC_POINTS": str(block / "points.tcl")})
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "make_block: ran" in proc.stdout
    assert (tmp_path / "out" / "blk.mag").is_file()


def test_make_block_fails_on_a_failing_layout(tmp_path):
    block = tmp_path / "blk"
    block.mkdir()
    (block / "points.tcl").write_text(
        "sic::pair -dev nfet_g5v0d10v5 -w 1 -l 0.5 -nf 2 -pattern ABBA -name blk_pair\n")
    (block / "layout.tcl").write_text("sic::bbox no_such_cell\n")
    proc = magic(ROOT / "tools" / "make_block.tcl", tmp_path / "out",
                 {"SIC_POINTS": str(block / "points.tcl")})
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "layout.tcl" in proc.stderr and "no_such_cell" in proc.stderr
