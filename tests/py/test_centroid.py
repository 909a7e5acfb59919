"""Tests of the centroid check: tools/centroid.py on the extraction cases of
tests/cases/centroid/, and on the library's cells drawn and extracted by Magic
(tools/make_lib.tcl, tools/extract.tcl). The Magic tests fail when magic is not on PATH.
"""

import importlib.util
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CENTROID = ROOT / "tools" / "centroid.py"
EXTRACT = ROOT / "tools" / "extract.tcl"
CASES = ROOT / "tests" / "cases" / "centroid"
TABLE = ROOT / "tools" / "centroid_cells.txt"
MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

NUM = r"(-?\d+\.\d+)"
LINE = re.compile(
    rf"^(?P<cell>\w+): (?P<a>\S+) \({NUM}, {NUM}\) um \[(?P<na>\d+) (?P<noun>fingers|units)\], "
    rf"(?P<b>\S+) \({NUM}, {NUM}\) um \[(?P<nb>\d+) (?P=noun)\], "
    rf"distance (?P<dist>\d+\.\d+) um, pitch (?P<pitch>\d+\.\d+) um, "
    rf"limit (?P<limit>\d+\.\d+) um, dummies (?P<dummies>\d+): (?P<verdict>PASS|FAIL)$")
# the last line with more than two sides: a MOS row's sides against the first, an
# array's pairs of sides
SUMMARY = re.compile(r"^\w+: (?P<what>\d+ sides against \S+|\d+ pairs of \d+ sides), "
                     r"(?P<nfail>\d+) past the limit: (?P<verdict>PASS|FAIL)$")


def centroid(ext, *sides):
    argv = [sys.executable, str(CENTROID), str(ext)]
    for s in sides:
        argv += ["--side", s]
    return subprocess.run(argv, capture_output=True, text=True, timeout=60)


def comparisons(proc):
    """The comparison lines of a run, parsed; every stdout line but a summary must parse."""
    out = []
    for ln in proc.stdout.splitlines():
        m = LINE.match(ln)
        if m:
            out.append(m)
        else:
            assert SUMMARY.match(ln), ln
    return out


def summary(proc):
    """The last line of a run with more than two sides: (what was compared, count past
    the limit, verdict)."""
    m = SUMMARY.match(proc.stdout.splitlines()[-1])
    assert m, proc.stdout
    return m["what"], int(m["nfail"]), m["verdict"]


def one_comparison(proc):
    lines = comparisons(proc)
    assert len(lines) == 1, proc.stdout + proc.stderr
    m = lines[0]
    assert proc.returncode == (0 if m["verdict"] == "PASS" else 1), proc.stderr
    return m


# case, verdict, distance (um), pitch (um), dummies
LIMIT_CASES = [
    ("centroid_at_limit", "PASS", 0.875, 0.870, 2),
    ("centroid_past_limit", "FAIL", 0.880, 0.870, 2),
    ("euclid_at_limit", "PASS", 0.875, 0.870, 0),
    ("euclid_past_limit", "FAIL", 0.8790, 0.870, 0),
    ("pitch_least_left", "PASS", 0.040, 0.870, 0),
    ("pitch_least_right", "PASS", 0.040, 0.870, 0),
    ("rows_zero_gap", "PASS", 0.0, 0.870, 0),
    ("dummies_on_sides", "PASS", 0.0, 0.870, 2),
    ("si_style", "PASS", 0.875, 0.870, 2),
    # two rows, the centroids apart in y alone: a MOS array of rows (sic::mirror -rows)
    # is held to the finger pitch in y as well
    ("mos_y_at_limit", "PASS", 0.875, 0.870, 0),
    ("mos_y_past_limit", "FAIL", 0.880, 0.870, 0),
]


@pytest.mark.parametrize("case,verdict,dist,pitch,dummies", LIMIT_CASES,
                         ids=[c[0] for c in LIMIT_CASES])
def test_case_in_both_side_orders(case, verdict, dist, pitch, dummies):
    ab = one_comparison(centroid(CASES / f"{case}.ext", "DA", "DB"))
    ba = one_comparison(centroid(CASES / f"{case}.ext", "DB", "DA"))
    assert (ab["a"], ab["b"], ba["a"], ba["b"]) == ("DA", "DB", "DB", "DA")
    for m in (ab, ba):
        assert m["cell"] == case
        assert m["verdict"] == verdict
        assert float(m["dist"]) == pytest.approx(dist, abs=1e-4)
        assert float(m["pitch"]) == pytest.approx(pitch, abs=1e-4)
        assert float(m["limit"]) == pytest.approx(pitch + 0.005, abs=1e-4)
        assert int(m["dummies"]) == dummies
    assert ab["dist"] == ba["dist"] and ab["pitch"] == ba["pitch"]


def test_pitch_is_the_least_gap_wherever_it_lies():
    # The least gap (174 units) sits at the left end in one case and at the right end in
    # the other; the records run left to right in one and right to left in the other.
    left = one_comparison(centroid(CASES / "pitch_least_left.ext", "DA", "DB"))
    right = one_comparison(centroid(CASES / "pitch_least_right.ext", "DA", "DB"))
    assert left["pitch"] == right["pitch"] == "0.8700"


def test_si_style_reads_as_the_default_style():
    si = one_comparison(centroid(CASES / "si_style.ext", "DA", "DB"))
    ng = one_comparison(centroid(CASES / "centroid_at_limit.ext", "DA", "DB"))
    for key in ("dist", "pitch", "verdict"):
        assert si[key] == ng[key]


# Resistor and capacitor arrays: case, sides, verdict, distance (um), pitch (um), dummies
ARRAY_CASES = [
    ("res_grid_at_limit", ("R1_*", "R2_*"), "PASS", 0.875, 0.870, 2),
    ("res_grid_past_limit", ("R1_*", "R2_*"), "FAIL", 0.8790, 0.870, 2),
    ("cap_pitch_first_last", ("A", "B"), "PASS", 4.000, 5.000, 2),
    ("cap_pitch_last_first", ("A", "B"), "PASS", 4.000, 5.000, 2),
    ("cap_at_limit", ("A", "B"), "PASS", 5.005, 5.000, 2),
    ("cap_past_limit", ("A", "B"), "FAIL", 5.0075, 5.000, 2),
]


def test_array_pitch_is_the_least_distance_first_and_last_record():
    # The closest matched pair, A (0, 0) and A (600, 800) units (1000 units = 5.000 um),
    # is the first and the last record in one case and the last and the first in the
    # other; the least x gap (600 units) and a dummy 700 units from A do not set it.
    first = one_comparison(centroid(CASES / "cap_pitch_first_last.ext", "A", "B"))
    last = one_comparison(centroid(CASES / "cap_pitch_last_first.ext", "A", "B"))
    assert first["pitch"] == last["pitch"] == "5.0000"
    assert first["dist"] == last["dist"] == "4.0000"


# pnp arrays (Magic's msubckt record of sic::pnparray's units): case, sides, verdict,
# distance (um), pitch (um), dummies. The centroids lie 927 units in x and 1236 (1237)
# in y apart: each axis alone is less than the pitch of 1544 units.
PNP_CASES = [
    ("pnp_grid_at_limit", ("E1", "E2"), "PASS", 7.725, 7.720, 2),
    ("pnp_grid_past_limit", ("E1", "E2"), "FAIL", 7.7290, 7.720, 2),
]


@pytest.mark.parametrize("case,sides,verdict,dist,pitch,dummies", ARRAY_CASES + PNP_CASES,
                         ids=[c[0] for c in ARRAY_CASES + PNP_CASES])
def test_array_case_in_both_side_orders(case, sides, verdict, dist, pitch, dummies):
    ab = one_comparison(centroid(CASES / f"{case}.ext", *sides))
    ba = one_comparison(centroid(CASES / f"{case}.ext", *reversed(sides)))
    assert (ab["a"], ab["b"], ba["a"], ba["b"]) == (sides[0], sides[1], sides[1], sides[0])
    for m in (ab, ba):
        assert m["cell"] == case
        assert m["noun"] == "units"
        assert m["verdict"] == verdict
        assert float(m["dist"]) == pytest.approx(dist, abs=1e-4)
        assert float(m["pitch"]) == pytest.approx(pitch, abs=1e-4)
        assert float(m["limit"]) == pytest.approx(pitch + 0.005, abs=1e-4)
        assert int(m["dummies"]) == dummies
    assert ab["dist"] == ba["dist"] and ab["pitch"] == ba["pitch"]
    if case.startswith("pnp_"):
        # one unit on E1, two on E2
        assert {ab["a"]: ab["na"], ab["b"]: ab["nb"]} == {"E1": "1", "E2": "2"}



def test_pnp_pitch_is_euclidean_not_along_the_row():
    # The least distance (1544 units, E1 to the E2 unit above it) is vertical; the
    # least x gap between matched units is 1854 units. Along the row only, the limit
    # would be 9.275 um and the past case would pass.
    m = one_comparison(centroid(CASES / "pnp_grid_past_limit.ext", "E1", "E2"))
    assert m["pitch"] == "7.7200" and m["verdict"] == "FAIL"


def test_pnp_unit_in_no_side_fails(tmp_path):
    # one E2 unit moved to a third emitter net E3: it is no dummy and in no side
    text = (CASES / "pnp_grid_at_limit.ext").read_text()
    old = '200 1744 201 1745 "None" "B" 0 0 "E2"'
    assert text.count(old) == 1
    path = tmp_path / "pnp_stray.ext"
    path.write_text(text.replace(old, '200 1744 201 1745 "None" "B" 0 0 "E3"'))
    proc = centroid(path, "E1", "E2")
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert "bipolars in no side (not dummies): 1;" in proc.stderr
    assert "on nets E3: the sides do not cover the array" in proc.stderr
    assert proc.stderr.rstrip().endswith("FAIL")


def load_centroid():
    spec = importlib.util.spec_from_file_location("centroid", CENTROID)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# Records as Magic 8.3 writes them for the library's arrays (res_small, cap_small).
RES_RECORD = ('device rsubckt sky130_fd_pr__res_high_po_0p69 936 0 937 1 l=368 "SUB" '
              '"a_936_0#" 0 0 "a_234_368#" 138 59616,1140 "A_B" 138 59616,1140')
RES_DUMMY = ('device rsubckt sky130_fd_pr__res_high_po_0p69 0 0 1 1 l=368 "SUB" "a_0_0#" 0 0 '
             '"SUB" 276 59616,1140 "SUB" 0 0')
CAP_RECORD = ('device csubckt sky130_fd_pr__cap_mim_m3_1 4160 0 4161 1 w=800 l=800 "None" '
              '"A" 2880 0 "BOT" 0 20037600,21400')


# Records as Magic 8.3.629 writes them for pnparray_pnp_05v5_1in8's middle unit: the
# default style ngspice() (msubckt) and ngspice(orig) (bjt).
PNP_RECORD = ('device msubckt sky130_fd_pr__pnp_05v5_W3p40L3p40 1744 1744 1745 1745 "None" '
              '"B" 0 0 "E1" 0 462400,2720 "C" 0 0')
BJT_RECORD = ('device bjt sky130_fd_pr__pnp_05v5_W3p40L3p40 1744 1744 1745 1745 1144 2288 '
              '"C" "B" 0 0 "E1" 0 462400,2720')
MOS_RECORD = ('device msubckt sky130_fd_pr__nfet_g5v0d10v5 0 0 1 1 l=100 w=200 "B" "GA" 200 0 '
              '"DA" 200 7400,274 "S" 200 7400,274')


def test_pnp_records_parse():
    c = load_centroid()
    m = c.parse_device(c.tokens(PNP_RECORD, 1), 1)
    assert (m.cls, m.kind, m.model, m.x, m.y, m.sub) == (
        "msubckt", "bjt", "sky130_fd_pr__pnp_05v5_W3p40L3p40", 1744, 1744, None)
    assert m.terms == ["B", "E1", "C"]
    assert m.placing == ["E1"]
    assert m.params == {}
    b = c.parse_device(c.tokens(BJT_RECORD, 2), 2)
    assert (b.cls, b.kind, b.x, b.y, b.sub) == ("bjt", "bjt", 1744, 1744, "C")
    assert b.terms == ["B", "E1"]
    assert b.placing == ["E1"]
    assert b.params == {"l": "1144", "w": "2288"}
    # an msubckt record of a MOS model stays a MOS record
    f = c.parse_device(c.tokens(MOS_RECORD, 3), 3)
    assert (f.kind, f.placing) == ("mos", ["DA", "S"])


@pytest.mark.parametrize("record,message", [
    (PNP_RECORD.replace(' "C" 0 0', ''),
     "line 1: bipolar record with 2 terminals (base, emitter and collector expected)"),
    (PNP_RECORD + ' "X" 0 0', "line 1: bipolar record with 4 terminals"),
    (BJT_RECORD + ' "X" 0 0', "line 1: bipolar record (class bjt) with 3 terminals"),
    (PNP_RECORD.replace('"E1" 0 ', '"E1" x '), "line 1: terminal E1 length is not an integer"),
])
def test_garbled_pnp_records_do_not_parse(record, message):
    c = load_centroid()
    with pytest.raises(c.CheckError) as e:
        c.parse_device(c.tokens(record, 1), 1)
    assert message in str(e.value)


def test_resistor_and_capacitor_records_parse():
    c = load_centroid()
    r = c.parse_device(c.tokens(RES_RECORD, 1), 1)
    assert (r.cls, r.kind, r.model, r.x, r.y, r.sub) == (
        "rsubckt", "res", "sky130_fd_pr__res_high_po_0p69", 936, 0, "SUB")
    assert r.terms == ["a_936_0#", "a_234_368#", "A_B"]
    assert r.placing == ["a_234_368#", "A_B"]
    assert r.params == {"l": "368"}
    d = c.parse_device(c.tokens(RES_DUMMY, 2), 2)
    assert d.placing == ["SUB", "SUB"]
    k = c.parse_device(c.tokens(CAP_RECORD, 3), 3)
    assert (k.cls, k.kind, k.model, k.x, k.y, k.sub) == (
        "csubckt", "cap", "sky130_fd_pr__cap_mim_m3_1", 4160, 0, None)
    assert k.terms == k.placing == ["A", "BOT"]
    assert k.params == {"w": "800", "l": "800"}


@pytest.mark.parametrize("sides", [("REF", "O1", "O2"), ("REF", "O2", "O1")])
def test_mirror_branches_against_the_reference(sides):
    ok = centroid(CASES / "mirror_pass.ext", *sides)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    lines = comparisons(ok)
    assert [m["b"] for m in lines] == list(sides[1:])
    assert all(m["a"] == "REF" and m["verdict"] == "PASS" for m in lines)
    assert ok.stdout.rstrip().endswith("PASS")

    bad = centroid(CASES / "mirror_fail.ext", *sides)
    assert bad.returncode == 1, bad.stdout + bad.stderr
    verdicts = {m["b"]: (m["verdict"], float(m["dist"])) for m in comparisons(bad)}
    assert verdicts["O1"] == ("PASS", pytest.approx(0.870, abs=1e-4))
    assert verdicts["O2"] == ("FAIL", pytest.approx(1.305, abs=1e-4))
    assert bad.stdout.rstrip().endswith("FAIL")


# Three sides, one unit each: B at x 0, A at 174, C at 348 units (pitch 0.870 um).
# A MOS row compares each side with the first (a mirror's reference); an array
# compares every pair of sides. kind case, order of the sides, the comparisons as
# (side, side, distance um, verdict), exit.
THREE = [
    ("mos_three_sides", "ABC", [("A", "B", 0.870, "PASS"), ("A", "C", 0.870, "PASS")], 0),
    ("mos_three_sides", "BCA", [("B", "C", 1.740, "FAIL"), ("B", "A", 0.870, "PASS")], 1),
    ("mos_three_sides", "CAB", [("C", "A", 0.870, "PASS"), ("C", "B", 1.740, "FAIL")], 1),
]
for _case in ("res_three_sides", "cap_three_sides", "pnp_three_sides"):
    THREE += [
        (_case, "ABC", [("A", "B", 0.870, "PASS"), ("A", "C", 0.870, "PASS"),
                        ("B", "C", 1.740, "FAIL")], 1),
        (_case, "BCA", [("B", "C", 1.740, "FAIL"), ("B", "A", 0.870, "PASS"),
                        ("C", "A", 0.870, "PASS")], 1),
        (_case, "CAB", [("C", "A", 0.870, "PASS"), ("C", "B", 1.740, "FAIL"),
                        ("A", "B", 0.870, "PASS")], 1),
    ]


@pytest.mark.parametrize("case,order,want,code", THREE,
                         ids=[f"{c[0]}:{c[1]}" for c in THREE])
def test_three_sides_in_every_order(case, order, want, code):
    proc = centroid(CASES / f"{case}.ext", *order)
    assert proc.returncode == code, proc.stdout + proc.stderr
    got = [(m["a"], m["b"], float(m["dist"]), m["verdict"]) for m in comparisons(proc)]
    assert got == [(a, b, pytest.approx(d, abs=1e-4), v) for a, b, d, v in want]
    for m in comparisons(proc):
        assert m["cell"] == case
        assert float(m["pitch"]) == pytest.approx(0.870, abs=1e-4)
        assert float(m["limit"]) == pytest.approx(0.875, abs=1e-4)
        assert m["noun"] == ("fingers" if case.startswith("mos") else "units")
    nfail = sum(v == "FAIL" for *_, v in want)
    what = (f"2 sides against {order[0]}" if case.startswith("mos")
            else "3 pairs of 3 sides")
    assert summary(proc) == (what, nfail, "FAIL" if nfail else "PASS")


def test_pair_sides_by_gate_nets():
    # No side names a diffusion net: the sides name gate nets, and each finger goes to
    # its gate's side; the result equals that of the drain sides.
    by_gate = one_comparison(centroid(CASES / "centroid_at_limit.ext", "GA", "GB"))
    by_drain = one_comparison(centroid(CASES / "centroid_at_limit.ext", "DA", "DB"))
    for key in ("dist", "pitch", "dummies", "verdict", "na", "nb"):
        assert by_gate[key] == by_drain[key]
    assert by_gate["verdict"] == "PASS"


def test_side_through_equiv():
    # equiv "DA" "DX": the side DX takes DA's finger
    m = one_comparison(centroid(CASES / "equiv_sides.ext", "DX", "DB"))
    assert (m["a"], m["na"], m["b"], m["nb"]) == ("DX", "1", "DB", "1")
    assert m["verdict"] == "PASS"


# file (in CASES, or absent), sides, a piece of the message
CANNOT_RUN = [
    ("absent.ext", ("DA", "DB"), "no such file"),
    ("empty.ext", ("DA", "DB"), "empty file"),
    ("no_devices.ext", ("DA", "DB"), "no device records"),
    ("garbled_coordinate.ext", ("DA", "DB"), "device location is not an integer"),
    ("garbled_terminals.ext", ("DA", "DB"), "triples"),
    ("garbled_class.ext", ("DA", "DB"), "unknown device class"),
    ("garbled_quote.ext", ("DA", "DB"), "unterminated quote"),
    ("no_scale.ext", ("DA", "DB"), "no scale line"),
    ("sizes_differ.ext", ("DA", "DB"), "differ in channel size"),
    ("one_column.ext", ("DA", "DB"), "no finger pitch"),
    ("centroid_at_limit.ext", ("DA", "DX"), "side net DX names no device"),
    ("centroid_at_limit.ext", ("DX", "DA"), "side net DX names no device"),
    ("centroid_at_limit.ext", ("DA",), "sides given: 1"),
    ("centroid_at_limit.ext", (), "sides given: 0"),
    ("centroid_at_limit.ext", ("DA", "DA"), "a side is given twice"),
    ("centroid_at_limit.ext", ("DA", "S"), "diffusions on sides DA and S"),
    ("res_grid_at_limit.ext", ("R1_*", "R3_*"), "side pattern R3_* matches no device"),
    ("res_grid_at_limit.ext", ("R3_*", "R1_*"), "side pattern R3_* matches no device"),
    ("res_grid_at_limit.ext", ("R1_*", "S*"), "side pattern S* matches no device (2 dummies only)"),
    ("res_grid_at_limit.ext", ("R*", "R1_*"), "is matched by sides R* and R1_*"),
    ("res_grid_at_limit.ext", ("R1_*", "R2_A"), "resistors in no side (not dummies): 1;"),
    ("res_two_sides.ext", ("R1_*", "R2_*"),
     "line 16: resistor sky130_fd_pr__res_high_po_0p35 at (0.870, 0.000) um is matched by "
     "sides R1_* and R2_*"),
    ("res_two_sides.ext", ("R2_*", "R1_*"), "is matched by sides R2_* and R1_*"),
    ("res_sizes_differ.ext", ("R1_*", "R2_*"), "matched resistors differ in size"),
    ("garbled_resistor_terminals.ext", ("R1_*", "R2_*"),
     "line 16: resistor record with 2 terminals (body and two ends expected)"),
    ("garbled_resistor_length.ext", ("R1_*", "R2_*"), "line 16: l= is not an integer"),
    ("mixed_kinds.ext", ("DA", "DB"), "matched devices of two kinds: MOS and resistor"),
    ("garbled_pnp_terminals.ext", ("E1", "E2"),
     "line 16: bipolar record with 2 terminals (base, emitter and collector expected)"),
    ("garbled_pnp_terminals.ext", ("E2", "E1"), "line 16: bipolar record with 2 terminals"),
    ("pnp_grid_at_limit.ext", ("E1", "B"), "side net B names no device (2 dummies only)"),
    ("pnp_grid_at_limit.ext", ("E1", "C"), "side net C names no device"),
    ("pnp_grid_at_limit.ext", ("E1", "E*"), "is matched by sides E1 and E*"),
    ("second_scale.ext", ("DA", "DB"), "line 7: a second scale line"),
    ("scale_not_number.ext", ("DA", "DB"), "line 6: scale length '5e5x' is not a number"),
    ("scale_values.ext", ("DA", "DB"), "line 6: scale line with 2 values"),
    ("scale_zero.ext", ("DA", "DB"), "line 6: scale length 0 is not positive"),
    ("scale_unknown.ext", ("DA", "DB"), "gives 5e-08 um per unit: no known length convention"),
    ("use_subcell.ext", ("DA", "DB"),
     "line 9: the cell places subcell pair_small: the check reads flat cells only"),
    ("equiv_sides.ext", ("DA", "DX"), "sides DA and DX are one net"),
    ("equiv_sides.ext", ("DX", "DA"), "sides DX and DA are one net"),
    ("empty_box.ext", ("DA", "DB"), "line 10: device box 0 0 0 1 is empty"),
    ("mos_no_l.ext", ("DA", "DB"), "line 9: MOS record without l="),
    ("mos_no_w.ext", ("DA", "DB"), "line 8: MOS record without w="),
    ("res_one_place.ext", ("R1_*", "R2_*"), "all matched resistors share one location: no unit pitch"),
    ("res_one_place.ext", ("R2_*", "R1_*"), "all matched resistors share one location: no unit pitch"),
    # a side left out: a device that is no dummy and in no side, for every kind
    ("mos_three_sides.ext", ("A", "B"),
     "MOS fingers in no side (not dummies): 1; the first, line 13: MOS "
     "sky130_fd_pr__nfet_g5v0d10v5 at (1.740, 0.000) um on nets C, S: the sides do not "
     "cover the row"),
    ("mos_three_sides.ext", ("B", "A"), "MOS fingers in no side (not dummies): 1;"),
    ("mos_three_sides.ext", ("A", "C"), "on nets B, S: the sides do not cover the row"),
    ("mos_three_sides.ext", ("C", "B"), "on nets S, A: the sides do not cover the row"),
    # the gates are on REF: with a drain side given, a gate places no finger
    ("mirror_pass.ext", ("REF", "O1"), "MOS fingers in no side (not dummies): 2;"),
    ("mirror_pass.ext", ("O1", "REF"), "on nets S, O2: the sides do not cover the row"),
    ("res_three_sides.ext", ("A", "B"), "resistors in no side (not dummies): 1;"),
    ("cap_three_sides.ext", ("A", "B"),
     "capacitors in no side (not dummies): 1; the first, line 12: capacitor "
     "sky130_fd_pr__cap_mim_m3_1 at (1.740, 0.000) um on nets C, BOT: the sides do not "
     "cover the array"),
    ("cap_three_sides.ext", ("C", "A"), "on nets B, BOT: the sides do not cover the array"),
    ("pnp_three_sides.ext", ("B", "C"), "bipolars in no side (not dummies): 1;"),
]


@pytest.mark.parametrize("name,sides,message", CANNOT_RUN,
                         ids=[f"{c[0]}:{'-'.join(c[1]) or 'none'}" for c in CANNOT_RUN])
def test_cannot_run_fails(name, sides, message):
    path = CASES / name
    assert path.exists() != (name == "absent.ext")
    proc = centroid(path, *sides)
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert "PASS" not in proc.stdout
    assert message in proc.stderr
    assert proc.stderr.rstrip().endswith("FAIL")


# The library's cells, drawn by tools/make_lib.tcl from lib/points.tcl, plus an AABB
# pair, extracted by tools/extract.tcl.

DRAW_AABB = """lappend auto_path {lib}
package require sicmatch
sic::outdir {out}
sic::pair -dev nfet_g5v0d10v5 -w 1 -l 0.5 -nf 4 -pattern AABB -dummies 1 -name aabb
exit 0
"""


def magic(*args, env=None, cwd=ROOT):
    exe = shutil.which("magic")
    assert exe, "magic is not on PATH: the tests of real cells cannot run"
    assert MAGICRC.is_file(), f"no Magic startup file {MAGICRC}"
    return subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), *args],
                          capture_output=True, text=True, timeout=600, cwd=cwd,
                          stdin=subprocess.DEVNULL, env=env)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    run = tmp_path_factory.mktemp("centroid")
    lib, ext = run / "lib", run / "ext"
    lib.mkdir()
    drawn = magic(str(ROOT / "tools" / "make_lib.tcl"), env={**os.environ, "SIC_OUTDIR": str(lib)})
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    script = run / "draw_aabb.tcl"
    script.write_text(DRAW_AABB.format(lib=ROOT / "lib", out=lib))
    drawn = magic(str(script))
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    cells = ["inp", "pair_small", "pair_large", "aabb", *MIRRORS, *ARRAYS,
             "caparray_cap_mim_m3_1_10x10_C_4_D_2_r1", *PNP_ARRAYS]
    proc = magic(str(EXTRACT), "-libdir", str(lib), "-extdir", str(ext), *cells)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    for c in cells:
        assert (ext / f"{c}.ext").is_file(), proc.stdout
    return run


# cell, verdict, distance (um), pitch (um) = L + 0.37 um strip, dummies
REAL_CELLS = [
    ("inp", "PASS", 0.0, 1.370, 4),          # ABBA, 8 fingers a side
    ("pair_small", "PASS", 0.870, 0.870, 2),  # ABAB with diffusion breaks: one pitch apart
    ("pair_large", "PASS", 0.0, 1.370, 4),   # ABBA, 16 fingers a side
    ("aabb", "FAIL", 1.740, 0.870, 2),       # AABB: two pitches apart
]


@pytest.mark.parametrize("cell,verdict,dist,pitch,dummies", REAL_CELLS,
                         ids=[c[0] for c in REAL_CELLS])
def test_real_cell(extracted, cell, verdict, dist, pitch, dummies):
    path = extracted / "ext" / f"{cell}.ext"
    ab = one_comparison(centroid(path, "DA", "DB"))
    ba = one_comparison(centroid(path, "DB", "DA"))
    for m in (ab, ba):
        assert m["verdict"] == verdict
        assert float(m["dist"]) == pytest.approx(dist, abs=1e-4)
        assert float(m["pitch"]) == pytest.approx(pitch, abs=1e-4)
        assert int(m["dummies"]) == dummies
    assert ab["dist"] == ba["dist"]


# The mirrors of the table (lib/points.tcl), as a fresh draw extracts them:
# cell: (sides, fingers of each side, distance of each branch from the reference (um),
# pitch (um), dummies). Gates on G, sources on S; dummies have their gate on B.
MIRRORS = {
    "mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid": (["D0", "D1", "D2"], [2, 2, 8],
                                                    [0.0, 0.0], 2.370, 2),
    "mirror_small": (["D0", "D1"], [1, 2], [0.395], 1.370, 2),
    "mirror_large": (["D0", "D1", "D2", "D3"], [2, 4, 8, 16], [0.0, 0.0, 0.0], 4.370, 4),
    # sic::mirror -rows: point-symmetric arrays; dummies: the dummy rows' fingers and the
    # row ends'
    "mirror_nfet_g5v0d10v5_w5_l7_r1_1_2_4_8_16_32_rows8_centroid": (
        ["D0", "D1", "D2", "D3", "D4", "D5", "D6"], [2, 2, 4, 8, 16, 32, 64],
        [0.0] * 6, 7.370, 52),
    "mirror_rows_small": (["D0", "D1", "D2"], [2, 2, 4], [0.0, 0.0], 1.370, 16),
    "mirror_rows_mid": (["D0", "D1", "D2", "D3"], [2, 4, 8, 16], [0.0, 0.0, 0.0], 1.370, 68),
}


def table():
    """The lines of tools/centroid_cells.txt: {cell: [side, ...]}."""
    rows = {}
    for ln in TABLE.read_text().splitlines():
        words = ln.split()
        if not words or words[0].startswith("#"):
            continue
        assert words[0] not in rows, f"{words[0]} listed twice"
        rows[words[0]] = words[1:]
    return rows


# The resistor and capacitor arrays of the table, as a fresh draw extracts them:
# cell: (exit, verdicts, distance (um), pitch (um), dummies).
# The chains' inner nets carry their names (G_nK) as labels in the layout, so a
# pattern G_* holds every unit of a group.
ARRAYS = {
    "resarray_res_high_po_0p35_R1_2_R2_20_D_2_l0p51_interdigit": (0, ["PASS"], 0.0, 0.830, 2),
    "res_small": (0, ["PASS"], 0.0, 1.170, 2),
    "res_gain": (0, ["PASS"], 0.0, 1.890, 2),
    "res_three": (0, ["PASS", "PASS", "PASS"], 0.0, 1.170, 2),  # A-B, A-C, B-C
    "cap_small": (0, ["PASS"], 0.0, 5.200, 4),
    "cap_large": (0, ["PASS", "PASS", "PASS"], 0.0, 6.200, 20),  # A-B, A-C, B-C
}
def test_table_lists_the_mirrors():
    rows = table()
    assert {c for c in rows if c.startswith("mirror")} == set(MIRRORS)
    for cell, want in MIRRORS.items():
        assert rows[cell] == want[0]


@pytest.mark.parametrize("cell", list(MIRRORS))
def test_real_mirror_as_the_table_says(extracted, cell):
    # the reference first; its branches in the table's order and in reverse
    sides, fingers, dists, pitch, dummies = MIRRORS[cell]
    count = dict(zip(sides, fingers))
    dist = dict(zip(sides[1:], dists))
    path = extracted / "ext" / f"{cell}.ext"
    for order in (sides, sides[:1] + sides[:0:-1]):
        proc = centroid(path, *order)
        assert proc.returncode == 0, proc.stdout + proc.stderr
        lines = comparisons(proc)
        assert [(m["a"], m["b"]) for m in lines] == [(order[0], b) for b in order[1:]]
        for m in lines:
            assert m["noun"] == "fingers" and m["verdict"] == "PASS"
            assert (int(m["na"]), int(m["nb"])) == (count[m["a"]], count[m["b"]])
            assert float(m["dist"]) == pytest.approx(dist[m["b"]], abs=1e-4)
            assert float(m["pitch"]) == pytest.approx(pitch, abs=1e-4)
            assert int(m["dummies"]) == dummies
        if len(sides) > 2:
            assert summary(proc) == (f"{len(sides) - 1} sides against {order[0]}", 0, "PASS")


# Each branch of the mirrors left out of the sides in turn, the reference included:
# its fingers are no dummies and in no side, the check cannot run.
LEFT_OUT = [(cell, k) for cell, want in MIRRORS.items() if len(want[0]) > 2
            for k in range(len(want[0]))]


@pytest.mark.parametrize("cell,k", LEFT_OUT, ids=[f"{c}:{MIRRORS[c][0][k]}" for c, k in LEFT_OUT])
def test_real_mirror_branch_left_out_cannot_run(extracted, cell, k):
    sides, fingers = MIRRORS[cell][:2]
    given = sides[:k] + sides[k + 1:]
    proc = centroid(extracted / "ext" / f"{cell}.ext", *given)
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert proc.stdout == ""
    assert f"MOS fingers in no side (not dummies): {fingers[k]};" in proc.stderr
    assert re.search(rf"on nets (S, {sides[k]}|{sides[k]}, S): the sides do not cover "
                     r"the row: FAIL$", proc.stderr.rstrip()), proc.stderr


def test_real_two_branch_mirror_one_side_cannot_run(extracted):
    for side in ("D0", "D1"):
        proc = centroid(extracted / "ext" / "mirror_small.ext", side)
        assert proc.returncode == 2, proc.stdout + proc.stderr
        assert "sides given: 1" in proc.stderr


# Not in the table: the reference MIM array has one group, so one side only.
ONE_GROUP = "caparray_cap_mim_m3_1_10x10_C_4_D_2_r1"


def test_one_group_array_cannot_run(extracted):
    proc = centroid(extracted / "ext" / f"{ONE_GROUP}.ext", "C")
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert "sides given: 1" in proc.stderr


def test_table_lists_the_arrays():
    rows = table()
    arrays = {c for c in rows if c.startswith(("res", "cap"))}
    assert arrays == set(ARRAYS)
    assert rows["resarray_res_high_po_0p35_R1_2_R2_20_D_2_l0p51_interdigit"] == ["R1_*", "R2_*"]
    assert rows["res_small"] == ["A_*", "B_*"]
    assert rows["res_gain"] == ["R1_*", "R2_*"]
    assert rows["res_three"] == ["A_*", "B_*", "C_*"]
    assert ONE_GROUP not in rows
    assert rows["cap_small"] == ["A", "B"]
    assert rows["cap_large"] == ["A", "B", "C"]


@pytest.mark.parametrize("cell", list(ARRAYS))
def test_real_array_as_the_table_says(extracted, cell):
    sides = table()[cell]
    path = extracted / "ext" / f"{cell}.ext"
    want = ARRAYS[cell]
    for order in (sides, sides[::-1]):
        proc = centroid(path, *order)
        if want[0] == 2:
            assert proc.returncode == 2, proc.stdout + proc.stderr
            assert "PASS" not in proc.stdout
            assert want[1] in proc.stderr
            assert proc.stderr.rstrip().endswith("FAIL")
            continue
        _, verdicts, dist, pitch, dummies = want
        lines = comparisons(proc)
        assert [m["verdict"] for m in lines] == verdicts, proc.stdout + proc.stderr
        # every pair of sides, in the order given
        assert [(m["a"], m["b"]) for m in lines] == [
            (x, y) for i, x in enumerate(order) for y in order[i + 1:]]
        assert proc.returncode == (0 if set(verdicts) == {"PASS"} else 1)
        for m in lines:
            assert m["noun"] == "units"
            assert float(m["dist"]) == pytest.approx(dist, abs=1e-4)
            assert float(m["pitch"]) == pytest.approx(pitch, abs=1e-4)
            assert int(m["dummies"]) == dummies


# The form of Magic's array records: class, model, params, substrate, terminal count.
ARRAY_RECORDS = {
    "resarray_res_high_po_0p35_R1_2_R2_20_D_2_l0p51_interdigit": ("rsubckt", "sky130_fd_pr__res_high_po_0p35", 24),
    "res_small": ("rsubckt", "sky130_fd_pr__res_high_po_0p69", 6),
    "res_gain": ("rsubckt", "sky130_fd_pr__res_high_po_1p41", 29),
    "res_three": ("rsubckt", "sky130_fd_pr__res_high_po_0p69", 14),
    "caparray_cap_mim_m3_1_10x10_C_4_D_2_r1": ("csubckt", "sky130_fd_pr__cap_mim_m3_1", 6),
    "cap_small": ("csubckt", "sky130_fd_pr__cap_mim_m3_1", 8),
    "cap_large": ("csubckt", "sky130_fd_pr__cap_mim_m3_1", 36),
}


@pytest.mark.parametrize("cell", list(ARRAY_RECORDS))
def test_real_array_records_parse(extracted, cell):
    c = load_centroid()
    cls, model, count = ARRAY_RECORDS[cell]
    ext = c.read_ext(str(extracted / "ext" / f"{cell}.ext"))
    assert len(ext.devices) == count
    for d in ext.devices:
        assert (d.cls, d.model) == (cls, model)
        if cls == "rsubckt":
            assert d.sub == "SUB" and len(d.terms) == 3 and set(d.params) == {"l"}
            assert re.fullmatch(r"a_n?\d+_n?\d+#", d.terms[0]), d.terms
        else:
            assert d.sub is None and len(d.terms) == 2 and set(d.params) == {"w", "l"}
            assert d.terms[1] == "BOT"


# The pnp arrays of the table (lib/points.tcl), as a fresh draw extracts them:
# cell: (sides, units on the first side, on the second, distance (um), pitch (um),
# dummies, device records). Every unit's record lies at the lower-left corner of its
# base, 7.720 um (1544 units) apart in rows and columns.
PNP_ARRAYS = {
    "pnparray_pnp_05v5_1in8": (["E1", "E8"], 1, 8, 0.0, 7.720, 0, 9),
    "pnp_1in24": (["E1", "E24"], 1, 24, 0.0, 7.720, 0, 25),
    "pnp_dummy": (["E1", "E8"], 1, 8, 0.0, 7.720, 16, 25),
}


def test_table_lists_the_pnp_arrays():
    rows = table()
    assert {c for c in rows if "pnp" in c} == set(PNP_ARRAYS)
    for cell, want in PNP_ARRAYS.items():
        assert rows[cell] == want[0]


@pytest.mark.parametrize("cell", list(PNP_ARRAYS))
def test_real_pnp_array_as_the_table_says(extracted, cell):
    sides = table()[cell]
    path = extracted / "ext" / f"{cell}.ext"
    _, n1, nn, dist, pitch, dummies, _ = PNP_ARRAYS[cell]
    for order in (sides, sides[::-1]):
        proc = centroid(path, *order)
        assert proc.returncode == 0, proc.stdout + proc.stderr
        m = one_comparison(proc)
        assert (m["a"], m["b"]) == tuple(order)
        assert {m["a"]: int(m["na"]), m["b"]: int(m["nb"])} == {sides[0]: n1, sides[1]: nn}
        assert m["noun"] == "units" and m["verdict"] == "PASS"
        assert float(m["dist"]) == pytest.approx(dist, abs=1e-4)
        assert float(m["pitch"]) == pytest.approx(pitch, abs=1e-4)
        assert int(m["dummies"]) == dummies


# The single unit swapped with its left neighbour: the N group's centroid moves
# (s*s)/(s*s - 1) pitches from the single unit's; s = 3 (pnp_dummy: its 3 x 3 inner
# grid) or 5.
PNP_SWAPPED = {
    "pnparray_pnp_05v5_1in8": 7.720 * 9 / 8,
    "pnp_1in24": 7.720 * 25 / 24,
    "pnp_dummy": 7.720 * 9 / 8,
}


@pytest.mark.parametrize("cell", list(PNP_SWAPPED))
def test_real_pnp_array_single_unit_moved_one_pitch_fails(extracted, cell, tmp_path):
    sides = table()[cell]
    lines = (extracted / "ext" / f"{cell}.ext").read_text().splitlines()
    one = [i for i, ln in enumerate(lines)
           if ln.startswith("device ") and f'"{sides[0]}" 0 ' in ln]
    assert len(one) == 1, one
    x, y = (int(v) for v in lines[one[0]].split()[3:5])
    left = [i for i, ln in enumerate(lines)
            if ln.startswith("device ") and ln.split()[3:5] == [str(x - 1544), str(y)]]
    assert len(left) == 1 and f'"{sides[1]}" 0 ' in lines[left[0]], left
    lines[one[0]] = lines[one[0]].replace(f'"{sides[0]}" 0 ', f'"{sides[1]}" 0 ')
    lines[left[0]] = lines[left[0]].replace(f'"{sides[1]}" 0 ', f'"{sides[0]}" 0 ')
    path = tmp_path / f"{cell}.ext"
    path.write_text("\n".join(lines) + "\n")
    for order in (sides, sides[::-1]):
        proc = centroid(path, *order)
        assert proc.returncode == 1, proc.stdout + proc.stderr
        m = one_comparison(proc)
        assert m["verdict"] == "FAIL"
        assert float(m["dist"]) == pytest.approx(PNP_SWAPPED[cell], abs=1e-4)
        assert float(m["pitch"]) == pytest.approx(7.720, abs=1e-4)


@pytest.mark.parametrize("cell", list(PNP_ARRAYS))
def test_real_pnp_records_parse(extracted, cell):
    c = load_centroid()
    sides, n1, nn, _, _, dummies, count = PNP_ARRAYS[cell]
    ext = c.read_ext(str(extracted / "ext" / f"{cell}.ext"))
    assert len(ext.devices) == count
    emitters = {}
    for d in ext.devices:
        assert (d.cls, d.kind, d.model) == ("msubckt", "bjt", "sky130_fd_pr__pnp_05v5_W3p40L3p40")
        assert d.sub is None and d.params == {}
        assert d.terms[0] == "B" and d.terms[2] == "C"
        emitters[d.terms[1]] = emitters.get(d.terms[1], 0) + 1
        # the lower-left corner of the unit's base: 200 + 1544 k units
        assert (d.x - 200) % 1544 == 0 and (d.y - 200) % 1544 == 0, (d.x, d.y)
    want = {sides[0]: n1, sides[1]: nn}
    if dummies:
        want["B"] = dummies
    assert emitters == want


def test_extract_fails_on_a_missing_cell(extracted, tmp_path):
    proc = magic(str(EXTRACT), "-libdir", str(extracted / "lib"), "-extdir", str(tmp_path),
                 "inp", "no_such_cell")
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "FAIL no_such_cell: no such cell" in proc.stderr
    assert (tmp_path / "inp.ext").is_file()
    assert not (tmp_path / "no_such_cell.ext").exists()


def test_extract_fails_on_an_unreadable_cell(tmp_path):
    (tmp_path / "junk.mag").write_text("magic\ntech sky130A\nnot a layout\n")
    proc = magic(str(EXTRACT), "-libdir", str(tmp_path), "-extdir", str(tmp_path), "junk")
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "FAIL junk:" in proc.stderr


def test_extract_fails_on_a_missing_subcell(tmp_path):
    proc = magic(str(EXTRACT), "-libdir", str(ROOT / "tests" / "cases" / "magic_batch"),
                 "-extdir", str(tmp_path), "parent_of_missing")
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert re.search(r"FAIL parent_of_missing: .*no_such_child\.mag couldn't be read", proc.stderr)


@pytest.mark.parametrize("args,message", [
    ((), "option -libdir is required"),
    (("-libdir",), "option -libdir has no value"),
    (("-libdir", "x", "inp"), "option -extdir is required"),
    (("-outdir", "x", "inp"), "unknown option -outdir"),
    (("-libdir", "x", "-extdir", "y"), "no cell named"),
])
def test_extract_usage_errors(args, message, tmp_path):
    proc = magic(str(EXTRACT), *args, cwd=tmp_path)
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert "extract: usage: " in proc.stderr and message in proc.stderr
    assert proc.stderr.rstrip().endswith("FAIL")
