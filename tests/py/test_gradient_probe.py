"""Probe of tools/gradient.py: inputs on which the study passes, or fails the wrong way,
where it must fail or cannot decide. Each test marked xfail(strict=True) shows a defect;
the others hold the sound neighbour of a defect's case.

The cases are in tests/cases/gradient_probe/ (written by make_cases.py there, which lists
them); the unit runs, limits and row2 cases are those of tests/cases/gradient/.
"""

import json
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
BASE = ROOT / "tests" / "cases" / "gradient"
CASES = ROOT / "tests" / "cases" / "gradient_probe"
TOOL = ROOT / "tools" / "gradient.py"
sys.path.insert(0, str(ROOT / "tools"))
import gradient  # noqa: E402


def run(*args, env=None):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True,
                          text=True, timeout=120, cwd=ROOT, env=env)


def model(out, cc, sbs, *extra):
    return run("model", "--cc", cc, "--sbs", sbs, "--unit-runs", BASE / "runs",
               "--limits", BASE / "limits.toml", "--bits", 2, "--out", out, *extra)


def branches(case):
    arr = gradient.array_of(gradient.circuit_from_ext(CASES / case), bits=2)
    return [len(b) for b in arr["bits"]]


def write_sim(run_dir, dnl, placement, cell, corner="tt"):
    run_dir.mkdir(parents=True, exist_ok=True)
    drawn = [0.001, -0.002, 0.001]
    (run_dir / "gradient_sim.json").write_text(json.dumps(
        {"cell": cell, "placement": placement, "units": 4, "corner": corner,
         "dnl_drawn": drawn, "dnl_shifted": [d + v for d, v in zip(drawn, dnl)]}))
    return run_dir


# --- tracing of the bits ----------------------------------------------------------------

def test_the_inverter_driven_switches_trace_to_their_bits(tmp_path):
    # the sound neighbour of the tracing cases: as the side by side against cc2, it passes
    assert branches("row2_inv.ext") == [1, 2]
    p = model(tmp_path, BASE / "cc2.ext", CASES / "row2_inv.ext", "--g", "100", "--bowl", "0")
    assert p.returncode == 0, p.stdout + p.stderr


@pytest.mark.xfail(strict=True, reason="probe: a unit whose drain is on a switch's gate net "
                   "(g0) is traced to b0 through the inverter's pull-down; no switch to an "
                   "output is required on the path")
def test_a_drain_on_the_switch_gate_cannot_run(tmp_path):
    p = model(tmp_path, BASE / "cc2.ext", CASES / "drain_on_switch_gate.ext", "--g", "100", "--bowl", "0")
    assert p.returncode == 2, p.stdout + p.stderr


@pytest.mark.xfail(strict=True, reason="probe: a switch whose far diffusion is on no output "
                   "(nc1) still gives its bit; the trace never asks for iout_p or iout_n")
def test_a_switch_to_no_output_cannot_run(tmp_path):
    p = model(tmp_path, BASE / "cc2.ext", CASES / "switch_open.ext", "--g", "100", "--bowl", "0")
    assert p.returncode == 2, p.stdout + p.stderr


@pytest.mark.xfail(strict=True, reason="probe: bit_of steps from the drain through the unit "
                   "itself onto the gate net ibias, against the docstring (never through the "
                   "gate net); a device on ibias gated by b1 gives every unit b1")
def test_the_trace_does_not_step_through_the_gate_net():
    assert branches("ibias_pulldown.ext") == [1, 2]


@pytest.mark.xfail(strict=True, reason="probe: circuit_from_ext keeps terms[1:3] of a MOS "
                   "record and drops a third diffusion: the b0 unit's diffusion on d1 (bit 1's "
                   "drain) is not seen")
def test_a_unit_with_a_third_diffusion_cannot_run(tmp_path):
    p = model(tmp_path, BASE / "cc2.ext", CASES / "three_diffusions.ext", "--g", "100",
              "--bowl", "0")
    assert p.returncode == 2, p.stdout + p.stderr


@pytest.mark.xfail(strict=True, reason="probe: a net named b1 that is no port of the cell "
                   "is taken as bit 1; the .ext port lines are not read")
def test_a_bit_net_that_is_no_port_cannot_run(tmp_path):
    p = model(tmp_path, BASE / "cc2.ext", CASES / "port_b1_missing.ext", "--g", "100", "--bowl", "0")
    assert p.returncode == 2, p.stdout + p.stderr


@pytest.mark.xfail(strict=True, reason="probe: the bit pattern b(\\d+) reads net b01 as b1")
def test_a_net_b01_is_not_bit_1(tmp_path):
    p = model(tmp_path, BASE / "cc2.ext", CASES / "b01.ext", "--g", "100", "--bowl", "0")
    assert p.returncode == 2, p.stdout + p.stderr


@pytest.mark.xfail(strict=True, reason="probe: the units of one array must have one size, "
                   "but the two arrays are not held to one size or one count per bit: an L 6 "
                   "common centroid is ruled against an L 7 side by side")
def test_placements_of_two_unit_sizes_cannot_run(tmp_path):
    p = model(tmp_path, CASES / "cc2_l6.ext", BASE / "row2.ext", "--g", "100", "--bowl", "0")
    assert p.returncode == 2, p.stdout + p.stderr


# --- the rule -------------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="probe: where the side by side is under 0.01 LSB (a "
                   "row at 90 deg) the common centroid is held to nothing: cc2 at 90 deg, "
                   "+0.026 LSB (tt) and +0.041 LSB (cold), is 'not compared' and the model "
                   "passes")
def test_a_common_centroid_above_the_floor_is_not_left_uncompared(tmp_path):
    p = model(tmp_path, BASE / "cc2.ext", BASE / "row2.ext", "--g", "100", "--bowl", "0")
    rows = json.loads((tmp_path / "model.json").read_text())["rows"]
    loose = [r for r in rows if r["verdict"] == "not compared" and abs(r["cc"]) > 0.01]
    assert [(r["angle"], r["corner"]) for r in loose] == [(90, "tt"), (90, "cold")]
    assert p.returncode != 0, p.stdout


# --- command-line values ----------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="probe: --g nan, inf or 1e9 is accepted; the rows "
                   "fail on NaN or the model dies with a traceback (exit 1, the code of FAIL) "
                   "instead of exit 2")
@pytest.mark.parametrize("g", ["nan", "inf", "1e9"])
def test_a_gradient_that_is_no_finite_number_cannot_run(tmp_path, g):
    p = model(tmp_path, BASE / "cc2.ext", BASE / "row2.ext", "--g", g, "--bowl", "0")
    assert p.returncode == 2, p.stdout + p.stderr
    assert "Traceback" not in p.stderr


@pytest.mark.xfail(strict=True, reason="probe: m=abc on an X line raises ValueError out of "
                   "circuit_from_spice (a traceback in sim), not CannotRun")
def test_a_multiplier_that_is_no_number_cannot_run():
    with pytest.raises(gradient.CannotRun):
        gradient.circuit_from_spice(CASES / "row2_mult_garbled.spice", "row2")


# --- compare ------------------------------------------------------------------------------

def sim_point(tmp_path, sim_g):
    out = tmp_path / "m"
    p = model(out, BASE / "cc2.ext", BASE / "row2.ext", "--g", "1,100", "--bowl", "1",
              "--sim-g", str(sim_g))
    assert p.returncode == 0, p.stdout + p.stderr
    return out / "model.json"


@pytest.mark.xfail(strict=True, reason="probe: the tolerance 0.1 x max|model| + 0.01 LSB is "
                   "larger than the common-centroid model's whole DNL change, so a simulation "
                   "in which the shifts did nothing passes (build/gradient/compare_cc.json: "
                   "model worst 2.8e-4 LSB, tolerance 1.0e-2 LSB)")
@pytest.mark.parametrize("factor", [0.0, -1.0, 3.0])
def test_compare_below_its_resolution_cannot_pass(tmp_path, factor):
    m = sim_point(tmp_path, 10)
    want = json.loads(m.read_text())["sim"]["placements"]["cc"]["dnl"]
    tol = 0.1 * max(map(abs, want)) + 0.01
    assert 0 < max(map(abs, want)) < tol  # the whole model change is under the tolerance
    w = write_sim(tmp_path / "run", [factor * v for v in want], "cc", "cc2")
    p = run("compare", "--model", m, "--placement", "cc", "--run", w)
    assert p.returncode != 0, p.stdout


@pytest.mark.xfail(strict=True, reason="probe: compare does not read the run's placement "
                   "and cell: a run of placement cc is compared as sbs")
def test_compare_of_a_run_of_the_other_placement_cannot_run(tmp_path):
    m = sim_point(tmp_path, 100)
    want = json.loads(m.read_text())["sim"]["placements"]["sbs"]["dnl"]
    w = write_sim(tmp_path / "run", want, "cc", "trimdac")
    p = run("compare", "--model", m, "--placement", "sbs", "--run", w)
    assert p.returncode == 2, p.stdout


# --- sim ----------------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="probe: sim reads ngspice's exit code and the two "
                   "sweep files only; errors of the deck's let/alter lines in gradient.log "
                   "are not read, so a run whose shifts were never applied exits 0 and its "
                   "DNL change is zero (which compare passes for cc, see above)")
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
        w = write_sim(tmp_path / p, data["sim"]["placements"][p]["dnl"], p, p)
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


@pytest.mark.xfail(strict=True, reason="probe: report does not hold the comparisons to the "
                   "model's point (g, angle, corner, model DNL): comparisons made at 100 "
                   "mV/100um are reported PASS under a model at 50 mV/100um")
def test_report_of_comparisons_of_another_model_point_cannot_run(tmp_path):
    outs = comparisons(tmp_path, sim_point(tmp_path, 100))
    m = sim_point(tmp_path, 50)  # model.json written again at another point
    r, md = report(tmp_path, m, outs)
    assert r.returncode == 2, r.stdout + r.stderr


@pytest.mark.xfail(strict=True, reason="probe: the page's units table and its DNL line name "
                   "b0 .. b5 and 64 codes for a model of --bits 2")
def test_report_names_the_model_bits(tmp_path):
    m = sim_point(tmp_path, 100)
    r, md = report(tmp_path, m, comparisons(tmp_path, m))
    assert r.returncode == 0, r.stdout + r.stderr
    text = md.read_text()
    assert "b0 .. b1" in text and "b0 .. b5" not in text
    assert "64 codes" not in text
