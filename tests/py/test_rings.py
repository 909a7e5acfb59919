"""Tests of the ring and shield check: tools/rings.py on small GDS cases that the tests
write with klayout.db into tmp_path, and on the library's three guard-ring cells drawn
by Magic (tools/make_lib.tcl, tools/gds.tcl). The Magic test fails when magic is not on
PATH. The klayout module hidden from the script (a package first on PYTHONPATH that does
not import) must give exit 2; requirements.txt must pin the installed klayout.

The cases: a cell `dut` of 4 gates (diff 0,0 4,2 um; poly 0.5 um wide at x 0.5, 1.5,
2.5, 3.5 um) inside a wrapper `wrap` with two rings of tap 0.41 um wide: inner box
-1,-1 5,3 um, outer box -2.81,-2.81 6.81,4.81 um, each with licon1 and mcon rows on its
four sides, a li1 loop and a metal1 loop; the wells and implants of the kind; a shield
plate over the gates' box grown by 0.1 um.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
RINGS = ROOT / "tools" / "rings.py"
GDS_TCL = ROOT / "tools" / "gds.tcl"
MAKE_LIB = ROOT / "tools" / "make_lib.tcl"
TABLE = ROOT / "tools" / "rings_cells.txt"
POINTS = ROOT / "lib" / "points.tcl"
MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

GRID = 0.005
TW = 0.41
INNER = (-1.0, -1.0, 5.0, 3.0)
OUTER = (-2.81, -2.81, 6.81, 4.81)
GATES_BOX = (0.5, 0.0, 4.0, 2.0)

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon1": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "met2": (69, 20), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
}

RULE = re.compile(r"^(?P<cell>\w+): (?P<rule>rings|contacts|diffusion|shield): (?P<text>.*): (?P<verdict>PASS|FAIL)$")
CELL = re.compile(r"^(?P<cell>\w+): (?P<kind>\w+) shield (?P<shield>\w+), (?P<gates>\d+) gates, "
                  r"4 rules, (?P<failed>\d+) failed: (?P<verdict>PASS|FAIL)$")
TOTAL = re.compile(r"^rings: (?P<cells>\d+) cells, (?P<failed>\d+) failed, (?P<notrun>\d+) not run: (?P<verdict>PASS|FAIL)$")


def um(v):
    return int(round(v * 1000))


def box(x0, y0, x1, y1):
    return db.Box(um(x0), um(y0), um(x1), um(y1))


def grow(b, d):
    x0, y0, x1, y1 = b
    return (x0 - d, y0 - d, x1 + d, y1 + d)


def band(b, outset, inset):
    """The loop between box B grown by OUTSET and box B shrunk by INSET, as a region."""
    return db.Region(box(*grow(b, outset))) - db.Region(box(*grow(b, -inset)))


def cut_rows(b, size=0.17, pitch=0.34, tin=0.12, corner=0.5, skip=()):
    """Square cuts on the middle line of the ring band of box B, clear of the corners."""
    x0, y0, x1, y1 = b
    a0, b0, a1, b1 = x0 + tin, y0 + tin, x1 - tin, y1 - tin
    cuts = []
    rows = {
        "bottom": [(x, b0) for x in frange(a0 + corner, a1 - corner - size, pitch)],
        "top": [(x, b1 - size) for x in frange(a0 + corner, a1 - corner - size, pitch)],
        "left": [(a0, y) for y in frange(b0 + corner, b1 - corner - size, pitch)],
        "right": [(a1 - size, y) for y in frange(b0 + corner, b1 - corner - size, pitch)],
    }
    for side, points in rows.items():
        if side in skip:
            continue
        cuts += [box(x, y, x + size, y + size) for x, y in points]
    return cuts


def frange(start, stop, step):
    out = []
    v = start
    while v <= stop + 1e-9:
        out.append(round(v / GRID) * GRID)
        v += step
    return out


def write_case(path, kind="pdiff_nwell", shield="met1", order=("inner", "outer"),
               gap=None, plate_right=None, tap_of=None, skip_licon=(), met1_gap=None,
               gates=True, plate_on=None):
    """Writes a wrapper cell `wrap` around `dut` into PATH (GDS).

    gap: (ring, width um): a slot through that ring's tap on its right side.
    plate_right: the shield plate's right edge (default the gates' box + 0.1 um).
    tap_of: {ring: 'n' or 'p'}: the implant of a ring (default the kind's).
    skip_licon: (ring, side) pairs with no licon1 row.
    met1_gap: (ring, width um): a slot through that ring's metal1 loop.
    plate_on: draw the plate on this metal whatever SHIELD says.
    """
    ly = db.Layout()
    ly.dbu = 0.001
    li = {k: ly.layer(*v) for k, v in LAYER.items()}
    dut = ly.create_cell("dut")
    if gates:
        dut.shapes(li["diff"]).insert(box(0, 0, 4, 2))
        for x in (0.5, 1.5, 2.5, 3.5):
            dut.shapes(li["poly"]).insert(box(x, -0.2, x + 0.5, 2.2))
    else:
        dut.shapes(li["diff"]).insert(box(0, 0, 4, 2))
    dut.shapes(li["psdm" if kind == "pdiff_nwell" else "nsdm"]).insert(box(-0.125, -0.125, 4.125, 2.125))
    wrap = ly.create_cell("wrap")
    wrap.insert(db.CellInstArray(dut.cell_index(), db.Trans()))

    default_tap = {"pdiff_nwell": {"inner": "n", "outer": "p"},
                   "ndiff_psub": {"inner": "p", "outer": "n"}}[kind]
    taps = dict(default_tap, **(tap_of or {}))
    boxes = {"inner": INNER, "outer": OUTER}
    for ring in order:
        b = boxes[ring]
        tap = band(b, 0, TW)
        if gap and gap[0] == ring:
            ym = 1.0
            tap -= db.Region(box(b[2] - TW - 0.1, ym, b[2] + 0.1, ym + gap[1]))
        wrap.shapes(li["tap"]).insert(tap)
        sdm = "nsdm" if taps[ring] == "n" else "psdm"
        wrap.shapes(li[sdm]).insert(band(b, 0.125, TW + 0.125))
        skip = [s for r, s in skip_licon if r == ring]
        for c in cut_rows(b, skip=skip):
            wrap.shapes(li["licon1"]).insert(c)
        for c in cut_rows(b):
            wrap.shapes(li["mcon"]).insert(c)
        mid = grow(b, -0.12)
        wrap.shapes(li["li1"]).insert(band(mid, 0, 0.17))
        m1 = band(mid, 0.06, 0.17 + 0.06)
        if met1_gap and met1_gap[0] == ring:
            m1 -= db.Region(box(b[2] - TW - 0.1, 1.0, b[2] + 0.1, 1.0 + met1_gap[1]))
        wrap.shapes(li["met1"]).insert(m1)
    if kind == "pdiff_nwell":
        wrap.shapes(li["nwell"]).insert(box(*grow(INNER, 0.4)))
    else:
        wrap.shapes(li["nwell"]).insert(band(OUTER, 0.4, TW + 0.4))
    metal = plate_on or (shield if shield != "none" else None)
    if metal:
        x0, y0, x1, y1 = grow(GATES_BOX, 0.1)
        if plate_right is not None:
            x1 = plate_right
        wrap.shapes(li[metal]).insert(box(x0, y0, x1, y1))
    ly.write(str(path))
    return path


def rings(*args):
    argv = [sys.executable, str(RINGS)] + [str(a) for a in args]
    return subprocess.run(argv, capture_output=True, text=True, timeout=120)


def check(gds, kind="pdiff_nwell", shield="met1", cell="wrap"):
    return rings(gds, "--cell", cell, "--kind", kind, "--shield", shield)


def verdicts(proc):
    """{rule: verdict} of a one-cell run; every stdout line must parse."""
    lines = proc.stdout.splitlines()
    out = {}
    for ln in lines[:-1]:
        m = RULE.match(ln)
        assert m, ln
        out[m["rule"]] = m["verdict"]
    m = CELL.match(lines[-1])
    assert m, lines[-1]
    failed = sum(v == "FAIL" for v in out.values())
    assert int(m["failed"]) == failed
    assert m["verdict"] == ("PASS" if failed == 0 else "FAIL")
    assert proc.returncode == (0 if failed == 0 else 1), proc.stderr
    assert set(out) == {"rings", "contacts", "diffusion", "shield"}
    return out


ALL_PASS = {"rings": "PASS", "contacts": "PASS", "diffusion": "PASS", "shield": "PASS"}


@pytest.mark.parametrize("kind,shield", [("pdiff_nwell", "met1"), ("ndiff_psub", "met2"),
                                         ("ndiff_psub", "none"), ("pdiff_nwell", "met3")])
def test_closed_rings_pass(tmp_path, kind, shield):
    gds = write_case(tmp_path / "case.gds", kind=kind, shield=shield)
    assert verdicts(check(gds, kind, shield)) == ALL_PASS


@pytest.mark.parametrize("ring", ["inner", "outer"])
def test_gap_of_one_grid_step_fails(tmp_path, ring):
    gds = write_case(tmp_path / "case.gds", gap=(ring, GRID))
    proc = check(gds)
    v = verdicts(proc)
    assert v["rings"] == "FAIL"
    assert f"{ring} open" in proc.stdout


def test_shield_short_of_one_gate_by_one_grid_step_fails(tmp_path):
    gds = write_case(tmp_path / "case.gds", plate_right=GATES_BOX[2] - GRID)
    proc = check(gds)
    assert verdicts(proc)["shield"] == "FAIL"
    assert "met1 covers 3 of 4 gates" in proc.stdout


def test_shield_to_the_gate_edge_passes(tmp_path):
    gds = write_case(tmp_path / "case.gds", plate_right=GATES_BOX[2])
    proc = check(gds)
    assert verdicts(proc) == ALL_PASS
    assert "met1 covers 4 of 4 gates" in proc.stdout


@pytest.mark.parametrize("metal", ["met1", "met2", "met3"])
def test_shield_where_none_is_expected_fails(tmp_path, metal):
    gds = write_case(tmp_path / "case.gds", kind="ndiff_psub", shield="none", plate_on=metal)
    proc = check(gds, "ndiff_psub", "none")
    assert verdicts(proc)["shield"] == "FAIL"
    assert f"{metal} over 4 gates" in proc.stdout


def test_shield_on_another_metal_fails(tmp_path):
    gds = write_case(tmp_path / "case.gds", shield="met2")
    proc = check(gds, "pdiff_nwell", "met1")
    assert verdicts(proc)["shield"] == "FAIL"


@pytest.mark.parametrize("gap", [None, ("inner", GRID), ("outer", GRID)])
def test_ring_order_gives_one_verdict(tmp_path, gap):
    a = write_case(tmp_path / "inner_first.gds", order=("inner", "outer"), gap=gap)
    b = write_case(tmp_path / "outer_first.gds", order=("outer", "inner"), gap=gap)
    pa, pb = check(a), check(b)
    assert verdicts(pa) == verdicts(pb)
    assert pa.stdout == pb.stdout
    assert pa.returncode == pb.returncode == (0 if gap is None else 1)


def test_missing_file_cannot_run(tmp_path):
    proc = check(tmp_path / "absent.gds")
    assert proc.returncode == 2
    assert "no such file" in proc.stderr and proc.stderr.rstrip().endswith("FAIL")
    assert "PASS" not in proc.stdout


def test_garbled_file_cannot_run(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("this is no GDS stream\n" * 20)
    proc = check(gds)
    assert proc.returncode == 2
    assert "not readable" in proc.stderr and proc.stderr.rstrip().endswith("FAIL")
    assert "PASS" not in proc.stdout


def test_truncated_file_cannot_run(tmp_path):
    whole = write_case(tmp_path / "whole.gds").read_bytes()
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole[: len(whole) // 2])
    proc = check(gds)
    assert proc.returncode == 2
    assert "PASS" not in proc.stdout


def test_empty_file_cannot_run(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    assert check(gds).returncode == 2


def test_no_such_cell_cannot_run(tmp_path):
    gds = write_case(tmp_path / "case.gds")
    proc = check(gds, cell="absent")
    assert proc.returncode == 2
    assert "no cell absent" in proc.stderr


def test_no_gates_cannot_run(tmp_path):
    gds = write_case(tmp_path / "case.gds", gates=False)
    proc = check(gds)
    assert proc.returncode == 2
    assert "no gate" in proc.stderr


@pytest.mark.parametrize("kind,shield", [("pdiff_psub", "met1"), ("pdiff_nwell", "met4")])
def test_unknown_kind_or_shield_cannot_run(tmp_path, kind, shield):
    gds = write_case(tmp_path / "case.gds")
    proc = check(gds, kind, shield)
    assert proc.returncode == 2
    assert "unknown" in proc.stderr


def test_p_tap_where_n_tap_is_expected_fails(tmp_path):
    gds = write_case(tmp_path / "case.gds", tap_of={"inner": "p"})
    proc = check(gds)
    assert verdicts(proc)["diffusion"] == "FAIL"
    assert "inner p-tap in nwell (expected n-tap in nwell)" in proc.stdout


def test_pdiff_nwell_cell_checked_as_ndiff_psub_fails(tmp_path):
    gds = write_case(tmp_path / "case.gds")
    proc = check(gds, "ndiff_psub", "met1")
    assert verdicts(proc)["diffusion"] == "FAIL"


def test_side_without_licon_fails(tmp_path):
    gds = write_case(tmp_path / "case.gds", skip_licon=[("outer", "left")])
    proc = check(gds)
    assert verdicts(proc)["contacts"] == "FAIL"


def test_open_met1_loop_fails(tmp_path):
    gds = write_case(tmp_path / "case.gds", met1_gap=("inner", GRID))
    proc = check(gds)
    v = verdicts(proc)
    assert v["contacts"] == "FAIL" and v["rings"] == "PASS"
    assert "met1 loop open" in proc.stdout


def test_one_ring_fails(tmp_path):
    gds = write_case(tmp_path / "case.gds", order=("outer",))
    proc = check(gds)
    v = verdicts(proc)
    assert v["rings"] == v["contacts"] == v["diffusion"] == "FAIL"


def test_table_names_the_guardring_calls_of_points():
    """tools/rings_cells.txt holds one row per sic::guardring call of lib/points.tcl."""
    calls = []
    for line in POINTS.read_text().splitlines():
        words = line.split()
        if not words or words[0] != "sic::guardring":
            continue
        opts = dict(zip(words[1::2], words[2::2]))
        kind = opts.get("-kind", "pdiff_nwell")
        shield = opts.get("-shield", "none")
        name = opts.get("-name", f"{opts['-around']}_{kind}_{shield}")
        calls.append((name, kind, shield))
    rows = []
    for line in TABLE.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            rows.append(tuple(words))
    assert len(calls) == 3
    assert sorted(rows) == sorted(calls)


def test_table_of_missing_files_cannot_run(tmp_path):
    proc = rings("--table", TABLE, "--gdsdir", tmp_path)
    assert proc.returncode == 2
    m = TOTAL.match(proc.stdout.splitlines()[-1])
    assert m and m["notrun"] == "3" and m["verdict"] == "FAIL"


# A klayout package placed first on PYTHONPATH hides the installed one: its __init__
# raises ImportError, or it has no db submodule, or its __init__ raises another error.
HIDDEN_KLAYOUT = {
    "import_error": 'raise ImportError("klayout hidden by the test")\n',
    "no_db": "",
    "runtime_error": 'raise RuntimeError("klayout broken by the test")\n',
}


@pytest.mark.parametrize("how", sorted(HIDDEN_KLAYOUT))
def test_klayout_module_missing_cannot_run(tmp_path, how):
    gds = write_case(tmp_path / "case.gds")
    fake = tmp_path / "hide" / "klayout"
    fake.mkdir(parents=True)
    (fake / "__init__.py").write_text(HIDDEN_KLAYOUT[how])
    path = os.environ.get("PYTHONPATH", "")
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(p for p in (str(fake.parent), path) if p))
    argv = [sys.executable, str(RINGS), str(gds), "--cell", "wrap", "--kind", "pdiff_nwell",
            "--shield", "met1"]
    proc = subprocess.run(argv, capture_output=True, text=True, timeout=120, env=env)
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert "klayout Python module does not import" in proc.stderr
    assert proc.stderr.rstrip().endswith("FAIL")
    assert proc.stdout == ""


def test_requirements_pin_the_installed_klayout():
    from importlib.metadata import version
    pins = [ln.split("#", 1)[0].strip() for ln in (ROOT / "requirements.txt").read_text().splitlines()]
    assert f"klayout=={version('klayout')}" in pins


def test_garbled_table_cannot_run(tmp_path):
    table = tmp_path / "table.txt"
    table.write_bytes(b"\xff\xfe gr_mirror ndiff_psub none\n")
    proc = rings("--table", table, "--gdsdir", tmp_path)
    assert proc.returncode == 2
    assert "not readable" in proc.stderr and proc.stderr.rstrip().endswith("FAIL")
    assert "PASS" not in proc.stdout


def test_the_three_library_cells_pass(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH"
    assert MAGICRC.is_file(), f"no {MAGICRC}"
    lib = tmp_path / "lib"
    gds = tmp_path / "gds"
    lib.mkdir()
    magic = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC)]
    env = dict(os.environ, SIC_OUTDIR=str(lib))
    draw = subprocess.run(magic + [str(MAKE_LIB)], cwd=ROOT, env=env, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)
    assert draw.returncode == 0, draw.stdout[-2000:] + draw.stderr[-2000:]
    cells = [r.split()[0] for r in TABLE.read_text().splitlines()
             if r.split("#", 1)[0].strip()]
    write = subprocess.run(magic + [str(GDS_TCL), "-libdir", str(lib), "-gdsdir", str(gds)] + cells,
                           cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                           timeout=300)
    assert write.returncode == 0, write.stdout[-2000:] + write.stderr[-2000:]
    proc = rings("--table", TABLE, "--gdsdir", gds)
    lines = proc.stdout.splitlines()
    assert proc.returncode == 0, proc.stdout + proc.stderr
    m = TOTAL.match(lines[-1])
    assert m and m["cells"] == "3" and m["failed"] == "0" and m["notrun"] == "0", lines[-1]
    passed = [CELL.match(ln) for ln in lines if CELL.match(ln)]
    assert sorted(p["cell"] for p in passed) == sorted(cells)
    assert all(p["verdict"] == "PASS" for p in passed)
    for ln in lines[:-1]:
        assert RULE.match(ln) or CELL.match(ln), ln


@pytest.mark.parametrize("libdir,cell,message", [
    ("lib", "no_such_cell", r"FAIL no_such_cell: no such cell: \S+no_such_cell\.mag does not exist"),
    ("tests/cases/magfile", "not_magic", r"FAIL not_magic: File not_magic contained format error"),
    ("tests/cases/magic_batch", "parent_of_missing", r"FAIL parent_of_missing: .*no_such_child\.mag couldn't be read"),
], ids=["no_mag", "not_magic", "subcell_missing"])
def test_gds_fails_on_a_cell_it_cannot_write(tmp_path, libdir, cell, message):
    assert shutil.which("magic"), "magic is not on PATH"
    write = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(GDS_TCL),
                            "-libdir", str(ROOT / libdir), "-gdsdir", str(tmp_path), cell],
                           stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert write.returncode == 1, write.stdout + write.stderr
    assert re.search(message, write.stderr), write.stderr
    assert not (tmp_path / f"{cell}.gds").exists()
