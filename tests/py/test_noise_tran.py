"""Tests of tools/noise_tran.py, the comparison of the irs_amp noise bench's .noise with a
transient-noise run: its band density (Welch, Hann) on made-up white noise of a known
density, its verdict just inside and just past each bound with either ratio the bad one,
and a missing or garbled wrdata file or environment, which must exit 2. No ngspice run.
"""

import math
import os
import pathlib
import random
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "noise_tran.py"
sys.path.insert(0, str(ROOT / "tools"))
import noise_tran  # noqa: E402

DT = 0.1e-6


def white(n, density, seed, tone=0.0, f_tone=1e6):
    """n samples of white Gaussian noise of one-sided density (units^2/Hz) at DT, plus a tone."""
    rng = random.Random(seed)
    sigma = math.sqrt(density / (2 * DT))
    return [rng.gauss(0, sigma) + tone * math.sin(2 * math.pi * f_tone * i * DT) for i in range(n)]


def run(*args, env=None):
    return subprocess.run([sys.executable, str(TOOL), *args], capture_output=True, text=True,
                          env=env, cwd=ROOT)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_psd_of_white_noise(seed):
    d = 4e-10  # (20 uV/rtHz)^2
    est = noise_tran.psd_band(white(20000, d, seed), DT)
    assert est == pytest.approx(d, rel=0.15)


def test_psd_sees_a_factor_of_two():
    a = noise_tran.psd_band(white(20000, 1e-12, 7), DT)
    b = noise_tran.psd_band(white(20000, 2e-12, 7), DT)
    assert b / a == pytest.approx(2.0, rel=1e-9)


def test_psd_ignores_a_tone_outside_the_band():
    d = 1e-12
    sigma = math.sqrt(d / (2 * DT))
    est = noise_tran.psd_band(white(20000, d, 5, tone=100 * sigma), DT)
    assert est == pytest.approx(noise_tran.psd_band(white(20000, d, 5), DT), rel=0.01)


def test_psd_needs_two_segments():
    with pytest.raises(ValueError):
        noise_tran.psd_band([0.0] * 1999, DT)


@pytest.mark.parametrize("r_in, r_x, ok", [
    (1.0, 1.0, True),
    (0.81, 1.0, True), (0.79, 1.0, False),
    (1.0, 1.24, True), (1.0, 1.26, False),
    (1.26, 1.0, False), (1.0, 0.79, False),
    (0.8, 1.25, True),
])
def test_verdict_bounds(r_in, r_x, ok):
    proc = run("--ratio", str(r_in), str(r_x))
    assert proc.returncode == (0 if ok else 1)
    assert f"tran_ok = {int(ok)}" in proc.stdout.splitlines()


def write(path, t0, n, values=None):
    values = values or [0.0] * n
    path.write_text("".join(f" {t0 + i * DT:.9e}  {v:.6e}\n" for i, v in enumerate(values)))


def test_psd_of_a_wrdata_file(tmp_path):
    d = 4e-10
    x = white(4000, d, 11)
    write(tmp_path / "w.txt", 0.0, len(x), x)
    proc = run("--psd", str(tmp_path / "w.txt"))
    assert proc.returncode == 0, proc.stderr
    est = float(proc.stdout.split("=")[1])
    assert est == pytest.approx(noise_tran.psd_band(x, DT), rel=1e-5)


@pytest.mark.parametrize("text", [
    None,                                    # no file
    "",                                      # empty
    " 0.0 1.0\n 1e-7 2.0\n 2e-7\n",          # a line of one column
    " 0.0 1.0\n 1e-7 x\n 2e-7 3.0\n",        # not a number
    " 0.0 1.0\n 1e-7 2.0\n 5e-7 3.0\n 6e-7 1.0\n",  # time steps not uniform
])
def test_wrdata_cannot_run(tmp_path, text):
    path = tmp_path / "w.txt"
    if text is not None:
        path.write_text(text)
    proc = run("--psd", str(path))
    assert proc.returncode == 2
    assert "psd" not in proc.stdout


def test_bench_needs_the_sign_off_environment(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    assert run(env=env).returncode == 2
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    proc = run(env=env)
    assert proc.returncode == 2
    assert "SIGNOFF_HEADER" in proc.stderr


def test_ratio_needs_numbers():
    assert run("--ratio", "one", "1.0").returncode == 2


def test_psd_bins_hold_under_rounding_of_dt():
    # a wrdata file's time step reads 1.0000000000000001e-07: the bins stay 70 to 130 kHz
    x = white(20000, 1e-12, 3)
    assert noise_tran.psd_band(x, DT * (1 + 1e-15)) == pytest.approx(noise_tran.psd_band(x, DT), rel=1e-9)
    assert noise_tran.psd_band(x, DT * (1 - 1e-15)) == pytest.approx(noise_tran.psd_band(x, DT), rel=1e-9)
