"""Tests of tools/dnl.py, the DNL and INL of the trimdac dnl bench's code sweep.

The cases are in tests/cases/dnl/ (written by make_cases.py there; each file's first line
says what it holds): 64-code sweeps of a 40 nA line with known INL errors, a step just past
-1 LSB and one at -1 LSB, a falling span, inputs that must fail, and a 2-bit sweep compared
with a hand calculation.
"""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "dnl"
TOOL = ROOT / "tools" / "dnl.py"
NAMES = ["dnl_min_lsb", "dnl_min_code", "dnl_max_lsb", "dnl_msb_lsb", "inl_abs_lsb", "lsb_na"]


def run(*args, env=None):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True,
                          text=True, timeout=60, env=env, cwd=ROOT)


def figures(proc):
    """{name: float} of the printed `name = number` lines; fails on any other line."""
    assert proc.returncode == 0, proc.stderr
    out = {}
    for ln in proc.stdout.splitlines():
        name, eq, value = ln.partition(" = ")
        assert eq, f"not name = number: {ln}"
        out[name] = float(value)
    assert list(out) == NAMES
    return out


def test_the_step_just_past_minus_one_reads_under_minus_one():
    got = figures(run(CASES / "step_past_minus1.txt"))
    assert got["dnl_min_lsb"] == pytest.approx(-1.001, abs=1e-6)
    assert got["dnl_min_lsb"] < -1.0
    assert got["dnl_min_code"] == 32
    assert got["inl_abs_lsb"] == pytest.approx(1.001, abs=1e-6)


def test_the_flat_step_reads_minus_one():
    got = figures(run(CASES / "step_at_minus1.txt"))
    assert got["dnl_min_lsb"] == -1.0
    assert got["dnl_msb_lsb"] == -1.0


@pytest.mark.parametrize("case, code", [("rising_a.txt", 20), ("rising_b.txt", 44)])
def test_least_dnl_and_largest_inl_in_both_orders(case, code):
    # a: DNL -0.9 before -0.3, INL +0.5 before -0.7; b: DNL -0.3 before -0.9, INL +0.7
    # before -0.5
    got = figures(run(CASES / case))
    assert got["dnl_min_lsb"] == pytest.approx(-0.9, abs=1e-6)
    assert got["dnl_min_code"] == code
    assert got["dnl_max_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert got["inl_abs_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert got["lsb_na"] == pytest.approx(40.0, abs=1e-6)


def test_a_falling_span_gives_the_figures_of_the_rising_one():
    rising = figures(run(CASES / "rising_a.txt"))
    falling = figures(run(CASES / "falling_a.txt"))
    assert falling == rising


def test_two_bit_sweep_against_a_hand_calculation():
    # Codes 0..3: I = -30, -10, 6, 33 nA.
    #   LSB = (33 - (-30)) / 3 = 21 nA
    #   steps 20, 16, 27 nA: DNL_1 = 20/21 - 1 = -0.047619, DNL_2 = 16/21 - 1 = -0.238095,
    #   DNL_3 = 27/21 - 1 = +0.285714
    #   INL_1 = 20/21 - 1 = -0.047619, INL_2 = 36/21 - 2 = -0.285714, INL_3 = 63/21 - 3 = 0
    #   least DNL -0.238095 at code 2 (also the mid-scale step, k = 4/2); greatest
    #   +0.285714; largest |INL| 0.285714
    got = figures(run(CASES / "two_bit.txt", "--codes", 4))
    assert got["dnl_min_lsb"] == pytest.approx(-0.238095, abs=1e-6)
    assert got["dnl_min_code"] == 2
    assert got["dnl_max_lsb"] == pytest.approx(0.285714, abs=1e-6)
    assert got["dnl_msb_lsb"] == pytest.approx(-0.238095, abs=1e-6)
    assert got["inl_abs_lsb"] == pytest.approx(0.285714, abs=1e-6)
    assert got["lsb_na"] == pytest.approx(21.0, abs=1e-6)


def test_the_bench_s_own_file_is_read():
    # a sweep written by ngspice's wrdata in the dnl bench (the file's first line names the run)
    got = figures(run(CASES / "bench_tt.txt"))
    assert -0.01 < got["dnl_min_lsb"] < 0.01
    assert got["inl_abs_lsb"] < 0.01
    assert 35 < got["lsb_na"] < 42


@pytest.mark.parametrize("case, words", [
    ("missing_code.txt", "1 of 64 codes missing: 40"),
    ("garbled_line.txt", "garbled_line.txt:19: not two numbers"),
    ("empty.txt", "empty: no code"),
    ("duplicate_code.txt", "code 12 is given twice"),
    ("fractional_code.txt", "is not a whole number"),
    ("flat.txt", "full-scale span I[N-1] - I[0] is zero"),
    ("no_such_file.txt", "cannot read"),
])
def test_a_bad_input_fails_with_no_figure(case, words):
    proc = run(CASES / case)
    assert proc.returncode == 2
    assert proc.stdout == ""
    assert words in proc.stderr


def test_too_few_codes_for_the_file_fails():
    # a 4-code sweep read as 64 codes: 60 codes missing
    proc = run(CASES / "two_bit.txt")
    assert proc.returncode == 2 and proc.stdout == ""
    assert "60 of 64 codes missing" in proc.stderr


def test_a_code_past_the_range_fails():
    proc = run(CASES / "rising_a.txt", "--codes", 32)
    assert proc.returncode == 2 and proc.stdout == ""
    assert "code 32 is outside 0 .. 31" in proc.stderr


def test_no_file_and_no_run_folder_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    proc = run(env=env)
    assert proc.returncode == 2 and proc.stdout == ""
    assert "SIGNOFF_DIR is not set" in proc.stderr


def test_the_run_folder_s_file_is_read(tmp_path):
    shutil.copy(CASES / "rising_a.txt", tmp_path / "dnl_codes.txt")
    proc = run(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert figures(proc)["dnl_min_lsb"] == pytest.approx(-0.9, abs=1e-6)
