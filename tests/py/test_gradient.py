"""Tests of tools/gradient.py, the gradient study of the trim DAC.

The cases are in tests/cases/gradient/ (written by make_cases.py there, which lists them):
2-bit DACs as flat Magic extractions, the unit bench's logs, limits files and extracted
netlists. The study on the drawn trimdac runs in `make gradient`.
"""

import json
import math
import os
import sys
import xml.etree.ElementTree as ET

import pytest

from gradientkit import CASES, ROOT, run

sys.path.insert(0, str(ROOT / "tools"))
import gradient  # noqa: E402


def model(tmp_path, cc, sbs, *extra, runs="runs", limits="limits.toml"):
    return run("model", "--cc", CASES / cc, "--sbs", CASES / sbs, "--unit-runs", CASES / runs,
               "--limits", CASES / limits, "--bits", 2, "--out", tmp_path, *extra)


def rows(tmp_path):
    return json.loads((tmp_path / "model.json").read_text())["rows"]


def row(tmp_path, kind="linear", value=10.0, angle=0, corner="tt"):
    [r] = [r for r in rows(tmp_path) if (r["kind"], r["value"], r["angle"], r["corner"])
           == (kind, value, angle if kind == "linear" else None, corner)]
    return r


# --- the hand calculation -------------------------------------------------------------

def hand_row2(g_mv_per_100um, gm_id, along=1.0):
    """row2 by hand: channel centres x = 3.5, 13.5, 23.5, 33.5 um (reference, b0, b1, b1),
    centre 18.5 um; dVt = g * 1e-5 V/um * (x - 18.5) * along. The reference sets the gate:
    I_i / Iu = exp(-gm_id (dVt_i - dVt_ref)). Codes 0 .. 3: 0, I0, I1, I0 + I1; LSB =
    (I0 + I1) / 3. At g 10 mV/100um, gm/Id 20 /V: I0 = exp(-0.02) = 0.980199, I1 =
    exp(-0.04) + exp(-0.06) = 1.902554, LSB = 0.960918, DNL = +0.020066, -0.040132,
    +0.020066 (first order: I0 = 0.98, I1 = 1.90, DNL_2 = -0.041667)."""
    k = g_mv_per_100um * 1e-5 * along
    dvt = [k * (x - 18.5) for x in (3.5, 13.5, 23.5, 33.5)]
    i0 = math.exp(-gm_id * (dvt[1] - dvt[0]))
    i1 = math.exp(-gm_id * (dvt[2] - dvt[0])) + math.exp(-gm_id * (dvt[3] - dvt[0]))
    lsb = (i0 + i1) / 3
    return [i0 / lsb - 1, (i1 - i0) / lsb - 1, i0 / lsb - 1]


def test_hand_numbers_of_the_docstring():
    d = hand_row2(10, 20)
    assert d == pytest.approx([0.020066, -0.040132, 0.020066], abs=2e-6)


@pytest.mark.parametrize("angle, along", [(0, 1.0), (45, math.cos(math.radians(45))),
                                          (135, math.cos(math.radians(135)))])
def test_model_against_the_hand_calculation(tmp_path, angle, along):
    p = model(tmp_path, "row2.ext", "row2.ext", "--g", "10")
    assert p.returncode == 1, p.stderr  # equal placements: not below, so FAIL
    for corner, gm in (("tt", 20.0), ("cold", 25.0)):
        hand = hand_row2(10, gm, along)
        worst = max(range(3), key=lambda i: (abs(hand[i]), -i))
        r = row(tmp_path, angle=angle, corner=corner)
        assert r["sbs"] == pytest.approx(hand[worst], abs=1e-9)
        assert r["sbs_code"] == worst + 1
        assert r["gm_id"] == gm
        # INL_k = sum of DNL up to k: 0, DNL_1, DNL_1 + DNL_2, 0 (end points)
        inl = [0.0, hand[0], hand[0] + hand[1], hand[0] + hand[1] + hand[2]]
        assert inl[3] == pytest.approx(0.0, abs=1e-12)
        assert r["sbs_inl"] == pytest.approx(max(map(abs, inl)), abs=1e-9)


def test_the_sign_follows_the_gradient_and_the_axis():
    # a gradient along x on a column of units, and along y on a row, moves nothing; the
    # column at 90 degrees equals the row at 0 degrees
    row2 = gradient.array_of(gradient.circuit_from_ext(CASES / "row2.ext"), bits=2)
    col2 = gradient.array_of(gradient.circuit_from_ext(CASES / "column2.ext"), bits=2)
    at = {}
    for name, arr in (("row", row2), ("col", col2)):
        for angle in (0, 90):
            at[name, angle] = gradient.dnl_of(gradient.shifts(arr, "linear", 10, angle), 20)
    assert at["row", 0] == pytest.approx(hand_row2(10, 20), abs=1e-9)
    assert at["col", 90] == pytest.approx(hand_row2(10, 20), abs=1e-9)
    assert max(map(abs, at["row", 90])) < 1e-12
    assert max(map(abs, at["col", 0])) < 1e-12
    # a negative gradient gives the step of the other sign (first order) and a step of
    # DNL_2 > 0
    neg = gradient.dnl_of(gradient.shifts(row2, "linear", -10, 0), 20)
    assert neg[1] > 0.039


def test_bowl_by_hand():
    # bowl of h mV at 100 um about the centre (18.5, 2.5) um: dVt = h 1e-3 (r / 100)^2;
    # all units at y = 2.5: r = 15, 5, 5, 15 um
    arr = gradient.array_of(gradient.circuit_from_ext(CASES / "row2.ext"), bits=2)
    sh = gradient.shifts(arr, "bowl", 10, None)
    assert sh["ref"] == pytest.approx([10e-3 * 0.15 ** 2])
    assert sh["bits"][0] == pytest.approx([10e-3 * 0.05 ** 2])
    assert sh["bits"][1] == pytest.approx([10e-3 * 0.05 ** 2, 10e-3 * 0.15 ** 2])


# --- the rule -----------------------------------------------------------------------

def test_common_centroid_passes_against_the_row(tmp_path):
    p = model(tmp_path, "cc2.ext", "row2.ext", "--g", "10", "--bowl", "1000")
    # the 2-bit point-symmetric array loses on the bowl (it has no second-order symmetry):
    # the rule fails there and only there
    assert p.returncode == 1, p.stderr
    failed = [r for r in rows(tmp_path) if r["verdict"] == "FAIL"]
    assert failed and all(r["kind"] == "bowl" for r in failed)
    assert all(r["verdict"] == "PASS" for r in rows(tmp_path)
               if r["kind"] == "linear" and r["angle"] in (0, 45, 135))


def test_linear_only_passes(tmp_path):
    p = model(tmp_path, "cc2.ext", "row2.ext", "--g", "10", "--bowl", "0")
    assert p.returncode == 0, p.stdout + p.stderr
    assert "FAIL" not in p.stdout
    assert p.stdout.rstrip().endswith("PASS")


@pytest.mark.parametrize("cc, sbs, rc", [("row2_wide.ext", "row2.ext", 1),
                                         ("row2.ext", "row2_wide.ext", 0)])
def test_just_past_the_rule_in_both_orders(tmp_path, cc, sbs, rc):
    # row2_wide is row2 0.2 % wider: its worst |DNL| is 0.2 % larger. Given as the common
    # centroid it is just past the rule (FAIL); given as the side by side it is not
    p = model(tmp_path, cc, sbs, "--g", "100", "--bowl", "0")
    assert p.returncode == rc, p.stdout + p.stderr
    r = row(tmp_path, value=100.0)
    assert abs(r["cc"]) == pytest.approx(abs(r["sbs"]), rel=5e-3)
    assert r["verdict"] == ("FAIL" if rc else "PASS")


def test_equal_placements_fail():
    # not below is a failure: equal worst DNL fails
    assert gradient.verdict(0.5, 0.5) == "FAIL"
    assert gradient.verdict(-0.5, 0.5) == "FAIL"
    assert gradient.verdict(0.4999, -0.5) == "PASS"


def test_the_compare_floor_just_past_and_just_under():
    assert gradient.verdict(0.005, 0.0101) == "PASS"
    assert gradient.verdict(0.005, -0.0101) == "PASS"
    assert gradient.verdict(0.005, 0.0099) == "not compared"
    assert gradient.verdict(0.005, 0.01) == "not compared"
    # under the floor of the side by side, the common centroid is held to the floor
    assert gradient.verdict(0.0101, 0.0099) == "FAIL"
    assert gradient.verdict(-0.0101, 0.0) == "FAIL"
    assert gradient.verdict(0.0099, 0.0) == "not compared"


def test_a_common_centroid_over_the_floor_where_the_row_is_flat_fails(tmp_path):
    # cc2 at 100 mV/100um along y: +0.026 LSB (tt), +0.041 LSB (cold), second order of its
    # b1 pair; row2 at 90 deg: 0 (one row)
    p = model(tmp_path, "cc2.ext", "row2.ext", "--g", "100", "--bowl", "0")
    assert p.returncode == 1, p.stdout + p.stderr
    failed = [(r["angle"], r["corner"]) for r in rows(tmp_path) if r["verdict"] == "FAIL"]
    assert failed == [(90, "tt"), (90, "cold")]


def test_nothing_compared_cannot_pass(tmp_path):
    # at 1 mV/100um the 30 um row stays under 0.01 LSB everywhere
    p = model(tmp_path, "cc2.ext", "row2.ext", "--g", "1", "--bowl", "0")
    assert p.returncode == 2
    assert "no row compared" in p.stderr


def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert gradient.worst([0.1, -0.3, 0.2]) == (-0.3, 2)
    assert gradient.worst([-0.3, 0.1, 0.2]) == (-0.3, 1)
    assert gradient.worst([0.2, 0.1, -0.3]) == (-0.3, 3)
    assert gradient.worst([0.3, -0.3]) == (0.3, 1)
    assert gradient.worst([-0.3, 0.3]) == (-0.3, 1)


# --- inputs that must fail ------------------------------------------------------------

@pytest.mark.parametrize("case, says", [
    ("no_branch.ext", "no branch"),
    ("two_branches.ext", "two branches (b0, b1)"),
    ("two_sizes.ext", "units of 2 sizes"),
    ("not_binary.ext", "the branch counts [1, 1] are not binary"),
    ("missing_bit.ext", "bits found b0; expected b0 .. b1"),
    ("no_reference.ext", "no reference unit"),
    ("garbled.ext", "device record with"),
    ("hierarchical.ext", "subcell"),
    ("empty.ext", "empty file"),
    ("missing.ext", "no such file"),
])
def test_a_bad_extraction_cannot_run(tmp_path, case, says):
    for cc, sbs in ((case, "row2.ext"), ("row2.ext", case)):
        p = model(tmp_path, cc, sbs, "--g", "100")
        assert p.returncode == 2, p.stdout
        assert says in p.stderr
        assert p.stderr.rstrip().endswith("FAIL")


@pytest.mark.parametrize("runs, says", [
    ("runs_bad/missing_value", "0 lines `gm_id = X`"),
    ("runs_bad/two_values", "2 lines `gm_id = X`"),
    ("runs_bad/garbled", "gm_id '2.0e+0x1' is not a number"),
])
def test_a_bad_unit_run_cannot_run(tmp_path, runs, says):
    limits = tmp_path / "tt.toml"
    limits.write_text('[[corner]]\nname = "tt"\n')
    p = run("model", "--cc", CASES / "cc2.ext", "--sbs", CASES / "row2.ext", "--unit-runs",
            CASES / runs, "--limits", limits, "--bits", 2, "--g", 100, "--out", tmp_path)
    assert p.returncode == 2
    assert says in p.stderr


def test_a_corner_without_its_run_cannot_run(tmp_path):
    limits = tmp_path / "three.toml"
    limits.write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "cold"\n[[corner]]\nname = "hot"\n')
    p = run("model", "--cc", CASES / "cc2.ext", "--sbs", CASES / "row2.ext", "--unit-runs",
            CASES / "runs", "--limits", limits, "--bits", 2, "--g", 100, "--out", tmp_path)
    assert p.returncode == 2
    assert "hot/run.log: cannot read" in p.stderr


def test_limits_without_corners_cannot_run(tmp_path):
    p = model(tmp_path, "cc2.ext", "row2.ext", "--g", "100", limits="limits_none.toml")
    assert p.returncode == 2
    assert "no corner names" in p.stderr


# --- the second simulation: the netlist side ---------------------------------------------

def test_the_netlist_gives_the_same_branches():
    circuit, pins = gradient.circuit_from_spice(CASES / "row2.spice", "row2")
    arr = gradient.array_of(circuit, bits=2)
    assert pins == ["iout_p", "iout_n", "b0", "b1", "ibias", "vdd", "vss"]
    assert [d.name for d in arr["ref"]] == ["X0"]
    assert [[d.name for d in b] for b in arr["bits"]] == [["X1"], ["X2", "X3"]]


@pytest.mark.parametrize("case, says", [("row2_resistor.spice", "no MOS: R0"),
                                        ("row2_merged.spice", "m=2: one line per unit")])
def test_a_netlist_that_does_not_parse_cannot_run(case, says):
    with pytest.raises(gradient.CannotRun, match=says):
        gradient.circuit_from_spice(CASES / case, "row2")


def test_a_netlist_without_the_cell_cannot_run():
    with pytest.raises(gradient.CannotRun, match="no .subckt trimdac"):
        gradient.circuit_from_spice(CASES / "row2.spice", "trimdac")


def sim_model(tmp_path, g=100):
    # rows at 10 mV/100um (the rule passes); the second simulation's point at G for both
    p = model(tmp_path, "cc2.ext", "row2.ext", "--g", "10", "--bowl", "0",
              "--sim-g", str(g), "--sim-g-cc", str(g))
    assert p.returncode == 0, p.stdout + p.stderr
    return tmp_path / "model.json"


def test_the_deck_shifts_each_unit_by_its_delvto(tmp_path):
    m = json.loads(sim_model(tmp_path).read_text())
    sh = m["sim"]["placements"]["sbs"]["shifts"]
    circuit, pins = gradient.circuit_from_spice(CASES / "row2.spice", "row2")
    arr = gradient.array_of(circuit, bits=2)
    alters = [(d.name, d.model, v) for d, v in zip(arr["ref"], sh["ref"])]
    for k in range(2):
        alters += [(d.name, d.model, v) for d, v in zip(arr["bits"][k], sh["bits"][k])]
    deck = gradient.sim_deck("h.spice", "n.spice", "row2", pins, 2, "18.9n", alters)
    lines = deck.splitlines()
    assert lines[0].startswith("* gradient: row2")
    assert "xdut iout_p iout_n b0 b1 ibias vdd GND row2" in lines
    assert "IBIAS vdd ibias 18.9n" in lines
    dev = "@m.xdut.x3.msky130_fd_pr__nfet_g5v0d10v5[delvto]"
    i = lines.index(f"alter {dev} = new3")
    # x3 is bit 1's second unit: centre 33.5 um, 15 um right of the centre: +15 mV at
    # 100 mV/100um
    assert lines[i - 1] == f"let new3 = base3 + {15e-3:.9e}"
    assert lines[i - 2] == f"let base3 = {dev}"
    assert lines.index("wrdata codes_drawn.txt idiff") < lines.index("let base0 = "
        "@m.xdut.x0.msky130_fd_pr__nfet_g5v0d10v5[delvto]") < lines.index(
        "wrdata codes_shifted.txt idiff")


def test_sim_outside_signoff_cannot_run(tmp_path):
    m = sim_model(tmp_path)
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = run("sim", "--model", m, "--placement", "sbs", "--cell", "row2", env=env)
    assert p.returncode == 2
    assert "SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR not set" in p.stderr


def test_sim_with_unequal_counts_cannot_run(tmp_path):
    m = sim_model(tmp_path)
    net = tmp_path / "short.spice"
    net.write_text((CASES / "row2.spice").read_text().replace(
        "X3 d1 ibias vss vss", "X3 vss vss vss vss"))
    env = dict(os.environ, SIGNOFF_NETLIST=str(net), SIGNOFF_HEADER=str(tmp_path / "h"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt")
    p = run("sim", "--model", m, "--placement", "sbs", "--cell", "row2", env=env)
    assert p.returncode == 2
    assert "b1 has 1 units in the netlist and 2 in the layout's extraction" in p.stderr


# --- compare ------------------------------------------------------------------------------

def write_sim(tmp_path, dnl, corner="tt", placement="sbs", g=100.0, angle=0.0):
    run_dir = tmp_path / "run"
    run_dir.mkdir(exist_ok=True)
    drawn = [0.001, -0.002, 0.001]
    (run_dir / "gradient_sim.json").write_text(json.dumps(
        {"corner": corner, "placement": placement, "g": g, "angle": angle,
         "dnl_drawn": drawn, "dnl_shifted": [d + v for d, v in zip(drawn, dnl)]}))
    return run_dir


def compare(tmp_path, m, dnl, corner="tt", g=100.0):
    return run("compare", "--model", m, "--placement", "sbs", "--run",
               write_sim(tmp_path, dnl, corner, g=g), "--out", tmp_path / "c.json")


def test_compare_just_past_and_just_under_the_tolerance(tmp_path):
    m = sim_model(tmp_path)
    want = json.loads(m.read_text())["sim"]["placements"]["sbs"]["dnl"]
    tol = gradient.SIM_REL_TOL * max(map(abs, want)) + gradient.SIM_ABS_TOL_LSB
    k = 1
    just_under = [v + (0.99 * tol if i == k else 0) for i, v in enumerate(want)]
    just_past = [v + (1.01 * tol if i == k else 0) for i, v in enumerate(want)]
    assert compare(tmp_path, m, just_under).returncode == 0
    p = compare(tmp_path, m, just_past)
    assert p.returncode == 1
    assert "at code 2" in p.stdout and p.stdout.rstrip().endswith("FAIL")


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_compare_catches_a_factor_of_two_and_a_swapped_sign(tmp_path, factor):
    m = sim_model(tmp_path)
    want = json.loads(m.read_text())["sim"]["placements"]["sbs"]["dnl"]
    assert max(map(abs, want)) > 0.05
    p = compare(tmp_path, m, [factor * v for v in want])
    assert p.returncode == 1, p.stdout


def test_compare_of_another_corner_or_no_run_cannot_run(tmp_path):
    m = sim_model(tmp_path)
    want = json.loads(m.read_text())["sim"]["placements"]["sbs"]["dnl"]
    p = compare(tmp_path, m, want, corner="cold")
    assert p.returncode == 2 and "run at corner cold" in p.stderr
    p = compare(tmp_path, m, want, g=50.0)
    assert p.returncode == 2 and "run at 50.0 mV/100um" in p.stderr
    p = run("compare", "--model", m, "--placement", "sbs", "--run", tmp_path / "nothing")
    assert p.returncode == 2 and "no simulation result" in p.stderr
    bad = tmp_path / "bad.json"
    bad.write_text("{")
    p = run("compare", "--model", bad, "--placement", "sbs", "--run", tmp_path / "run")
    assert p.returncode == 2 and "not a model file" in p.stderr


# --- report ---------------------------------------------------------------------------

def test_report_writes_the_page_and_the_plot(tmp_path):
    m = sim_model(tmp_path)
    data = json.loads(m.read_text())
    outs = []
    for p in ("cc", "sbs"):
        want = data["sim"]["placements"][p]["dnl"]
        d = tmp_path / p
        d.mkdir()
        w = write_sim(d, want, placement=p)
        out = tmp_path / f"c_{p}.json"
        r = run("compare", "--model", m, "--placement", p, "--run", w, "--out", out)
        assert r.returncode == 0, r.stdout + r.stderr
        outs.append(out)
    # the page reads rows at 1 mV/100um: a 2-bit run at 100 mV/100um has none
    md, svg = tmp_path / "g.md", tmp_path / "g.svg"
    r = run("report", "--model", m, "--compare", *outs, "--md", md, "--svg", svg,
            "--commit", "abc1234", "--date", "2026-12-23 06:00 UTC")
    assert r.returncode == 2 and "no rows at 1 mV per 100 um" in r.stderr
    p = model(tmp_path, "cc2.ext", "row2.ext", "--g", "1,10", "--bowl", "1,1000", "--sim-g", "100",
              "--sim-g-cc", "100")
    assert p.returncode == 1  # the bowl row fails (see above)
    r = run("report", "--model", m, "--compare", *outs, "--md", md, "--svg", svg,
            "--commit", "abc1234", "--date", "2026-12-23 06:00 UTC")
    assert r.returncode == 1, r.stderr  # the page is written and says FAIL
    text = md.read_text()
    assert text.startswith("Generated by tools/gradient.py report")
    assert "commit abc1234, 2026-12-23 06:00 UTC" in text
    assert "Verdict of this run: FAIL" in text
    root = ET.fromstring(svg.read_text().split("\n", 1)[1])
    ns = "{http://www.w3.org/2000/svg}"
    assert len(root.findall(f"{ns}polyline")) == 2
    assert len(root.findall(f"{ns}circle")) == 2 * 3


def test_report_needs_both_comparisons(tmp_path):
    m = sim_model(tmp_path)
    p = run("report", "--model", m, "--compare", tmp_path / "a.json", tmp_path / "b.json",
            "--md", tmp_path / "g.md", "--svg", tmp_path / "g.svg", "--commit", "x")
    assert p.returncode == 2 and "not a comparison" in p.stderr
