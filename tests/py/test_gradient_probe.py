"""Probe of tools/gradient.py: inputs on which the study passes, or fails the wrong way,
where it must fail or cannot decide. Each test held a defect of the first version of the
tool (the probe's findings, mended since); test_the_inverter_driven_switches_trace_to_their_bits
holds the sound neighbour of the tracing cases.

The cases are in tests/cases/gradient_probe/ (written by make_cases.py there, which lists
them); the unit runs, limits and row2 cases are those of tests/cases/gradient/.
"""

import json
import os
import sys

import pytest

from gradientkit import CASES as BASE, ROOT, run

CASES = ROOT / "tests" / "cases" / "gradient_probe"
sys.path.insert(0, str(ROOT / "tools"))
import gradient  # noqa: E402


def model(out, cc, sbs, *extra):
    return run("model", "--cc", cc, "--sbs", sbs, "--unit-runs", BASE / "runs",
               "--limits", BASE / "limits.toml", "--bits", 2, "--out", out, *extra)


def branches(case):
    arr = gradient.array_of(gradient.circuit_from_ext(CASES / case), bits=2)
    return [len(b) for b in arr["bits"]]


def write_sim(run_dir, dnl, placement, cell, corner="tt", g=None, angle=0.0):
    run_dir.mkdir(parents=True, exist_ok=True)
    drawn = [0.001, -0.002, 0.001]
    (run_dir / "gradient_sim.json").write_text(json.dumps(
        {"cell": cell, "placement": placement, "units": 4, "corner": corner, "g": g,
         "angle": angle,
         "dnl_drawn": drawn, "dnl_shifted": [d + v for d, v in zip(drawn, dnl)]}))
    return run_dir


# --- tracing of the bits ----------------------------------------------------------------

def test_the_inverter_driven_switches_trace_to_their_bits(tmp_path):
    # the sound neighbour of the tracing cases: as the side by side against cc2, it passes
    assert branches("row2_inv.ext") == [1, 2]
    p = model(tmp_path, BASE / "cc2.ext", CASES / "row2_inv.ext", "--g", "10", "--bowl", "0")
    assert p.returncode == 0, p.stdout + p.stderr


def test_a_drain_on_the_switch_gate_cannot_run(tmp_path):
    p = model(tmp_path, BASE / "cc2.ext", CASES / "drain_on_switch_gate.ext", "--g", "100", "--bowl", "0")
    assert p.returncode == 2, p.stdout + p.stderr


def test_a_switch_to_no_output_cannot_run(tmp_path):
    p = model(tmp_path, BASE / "cc2.ext", CASES / "switch_open.ext", "--g", "100", "--bowl", "0")
    assert p.returncode == 2, p.stdout + p.stderr


def test_the_trace_does_not_step_through_the_gate_net():
    assert branches("ibias_pulldown.ext") == [1, 2]


def test_a_unit_with_a_third_diffusion_cannot_run(tmp_path):
    p = model(tmp_path, BASE / "cc2.ext", CASES / "three_diffusions.ext", "--g", "100",
              "--bowl", "0")
    assert p.returncode == 2, p.stdout + p.stderr


def test_a_bit_net_that_is_no_port_cannot_run(tmp_path):
    p = model(tmp_path, BASE / "cc2.ext", CASES / "port_b1_missing.ext", "--g", "100", "--bowl", "0")
    assert p.returncode == 2, p.stdout + p.stderr


def test_a_net_b01_is_not_bit_1(tmp_path):
    p = model(tmp_path, BASE / "cc2.ext", CASES / "b01.ext", "--g", "100", "--bowl", "0")
    assert p.returncode == 2, p.stdout + p.stderr


def test_placements_of_two_unit_sizes_cannot_run(tmp_path):
    p = model(tmp_path, CASES / "cc2_l6.ext", BASE / "row2.ext", "--g", "100", "--bowl", "0")
    assert p.returncode == 2, p.stdout + p.stderr


# --- the rule -------------------------------------------------------------------------------

def test_a_common_centroid_above_the_floor_is_not_left_uncompared(tmp_path):
    p = model(tmp_path, BASE / "cc2.ext", BASE / "row2.ext", "--g", "100", "--bowl", "0")
    rows = json.loads((tmp_path / "model.json").read_text())["rows"]
    loose = [r for r in rows if abs(r["sbs"]) <= 0.01 and abs(r["cc"]) > 0.01]
    assert [(r["angle"], r["corner"]) for r in loose] == [(90, "tt"), (90, "cold")]
    assert all(r["verdict"] == "FAIL" for r in loose)
    assert p.returncode != 0, p.stdout


# --- command-line values ----------------------------------------------------------------

@pytest.mark.parametrize("g", ["nan", "inf", "1e9"])
def test_a_gradient_that_is_no_finite_number_cannot_run(tmp_path, g):
    p = model(tmp_path, BASE / "cc2.ext", BASE / "row2.ext", "--g", g, "--bowl", "0")
    assert p.returncode == 2, p.stdout + p.stderr
    assert "Traceback" not in p.stderr


def test_a_multiplier_that_is_no_number_cannot_run():
    with pytest.raises(gradient.CannotRun):
        gradient.circuit_from_spice(CASES / "row2_mult_garbled.spice", "row2")


# --- compare ------------------------------------------------------------------------------

def sim_point(tmp_path, sim_g):
    out = tmp_path / "m"
    p = model(out, BASE / "cc2.ext", BASE / "row2.ext", "--g", "1,10", "--bowl", "1",
              "--sim-g", str(sim_g), "--sim-g-cc", str(sim_g))
    assert p.returncode == 0, p.stdout + p.stderr
    return out / "model.json"


@pytest.mark.parametrize("factor", [0.0, -1.0, 3.0])
def test_compare_below_its_resolution_cannot_pass(tmp_path, factor):
    m = sim_point(tmp_path, 10)
    want = json.loads(m.read_text())["sim"]["placements"]["cc"]["dnl"]
    floor = gradient.SIM_RESOLUTION * gradient.SIM_ABS_TOL_LSB
    assert 0 < max(map(abs, want)) < floor  # the model change is under the resolution
    w = write_sim(tmp_path / "run", [factor * v for v in want], "cc", "cc2", g=10.0)
    p = run("compare", "--model", m, "--placement", "cc", "--run", w)
    assert p.returncode != 0, p.stdout


def test_compare_of_a_run_of_the_other_placement_cannot_run(tmp_path):
    m = sim_point(tmp_path, 100)
    want = json.loads(m.read_text())["sim"]["placements"]["sbs"]["dnl"]
    w = write_sim(tmp_path / "run", want, "cc", "trimdac", g=100.0)
    p = run("compare", "--model", m, "--placement", "sbs", "--run", w)
    assert p.returncode == 2, p.stdout
    assert "a run of placement cc, compared as sbs" in p.stderr


# --- sim ----------------------------------------------------------------------------------

def test_sim_with_failed_alters_cannot_run(tmp_path):
    m = sim_point(tmp_path, 100)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    env = dict(os.environ, PATH=f"{CASES / 'fake_ngspice'}{os.pathsep}{os.environ['PATH']}",
               SIGNOFF_NETLIST=str(BASE / "row2.spice"), SIGNOFF_HEADER=str(tmp_path / "h"),
               SIGNOFF_DIR=str(run_dir), SIGNOFF_CORNER="tt")
    p = run("sim", "--model", m, "--placement", "sbs", "--cell", "row2", env=env)
    assert "no such vector" in (run_dir / "gradient.log").read_text()
    assert p.returncode == 2, p.stdout + p.stderr


# --- report -------------------------------------------------------------------------------

def comparisons(tmp_path, m):
    data = json.loads(m.read_text())
    outs = []
    for p in ("cc", "sbs"):
        place = data["sim"]["placements"][p]
        w = write_sim(tmp_path / p, place["dnl"], p, p, g=place["g"])
        out = tmp_path / f"c_{p}.json"
        r = run("compare", "--model", m, "--placement", p, "--run", w, "--out", out)
        assert r.returncode == 0, r.stdout + r.stderr
        outs.append(out)
    return outs


def report(tmp_path, m, outs):
    md, svg = tmp_path / "g.md", tmp_path / "g.svg"
    r = run("report", "--model", m, "--compare", *outs, "--md", md, "--svg", svg,
            "--commit", "abc1234", "--date", "2026-12-23 06:00 UTC")
    return r, md


def test_report_of_comparisons_of_another_model_point_cannot_run(tmp_path):
    outs = comparisons(tmp_path, sim_point(tmp_path, 100))
    m = sim_point(tmp_path, 50)  # model.json written again at another point
    r, md = report(tmp_path, m, outs)
    assert r.returncode == 2, r.stdout + r.stderr


def test_report_names_the_model_bits(tmp_path):
    m = sim_point(tmp_path, 100)
    r, md = report(tmp_path, m, comparisons(tmp_path, m))
    assert r.returncode == 0, r.stdout + r.stderr
    text = md.read_text()
    assert "b0 .. b1" in text and "b0 .. b5" not in text
    assert "64 codes" not in text
