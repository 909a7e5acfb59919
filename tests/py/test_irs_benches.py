"""Tests of the irs_amp benches (benches/tb_irs_*.sch, netlisted by `make benches`): each
deck runs in ngspice with an ideal stand-in of irs_amp (tests/cases/irs_benches/), whose
gain, offset, common-mode gain, dynamics and supply current the test sets, in place of the
block's netlist that the sign-off supplies. No kit model is loaded.

Each figure the benches make is checked against the stand-in: the least and the greatest
picked whichever end of the sweep holds them, values just inside and just past each row's
limit, a settling mode that only X1 and X2 show, and a stand-in that is empty or has the
wrong pins, which must end the run with an error. The guard on the noise generators
(tools/noise_contrib.py) is tested on its own cases. The tests fail when ngspice or xschem
is not on PATH.
"""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest
from test_cap_benches import strip_cell  # the deck without the cell's own subcircuit

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "irs_benches"
CELL = "irs_amp"
BENCHES = ("gain", "ac", "cmrr", "noise", "supply", "settle", "untrimmed")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
KT = 1.380649e-23 * (27 + 273.15)  # ngspice's default temperature, 27 C

# The stand-in's parameters (tests/cases/irs_benches/irs_amp_ideal.spice): gain 20 flat,
# no offset, no common-mode gain, a 10 MHz Butterworth output, X within 20 MHz, 200 uA.
BASE = dict(g0=20, gs=0, g3=0, vos=0, acm0=0, acmk=0, acmv=1.8, acmw=0.01,
            f0=10e6, fs=0, q0=1 / math.sqrt(2), qs=0, fx=20e6, qx=1 / math.sqrt(2),
            i0=200e-6, ivs=0, idk=0, kn=0)


@pytest.fixture(scope="module")
def decks():
    """The netlisted decks, made by the project's own target."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    proc = subprocess.run(["make", "--no-print-directory", "benches"], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return {b: (ROOT / "build" / "benches" / f"tb_irs_{b}.spice").read_text() for b in BENCHES}


def run(tmp_path, deck, dut="irs_amp_ideal.spice", **params):
    """Runs the deck on DUT with BASE updated by params; returns (ok, figures, log).
    ok is False when ngspice exits non-zero or prints an error, as the sign-off voids
    such a run."""
    lines = strip_cell(deck, CELL)
    assert lines[0].startswith("*"), "the deck's first line is its title"
    p = {**BASE, **params}
    head = [".param vdd=3.3"] + [f".param {k}={v!r}" for k, v in p.items()]
    end = max(i for i, ln in enumerate(lines) if ln.strip().lower() == ".end")
    text = "\n".join(lines[:1] + head + lines[1:end] + [f".include {CASES / dut}", ".end"]) + "\n"
    (tmp_path / "run.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)
    log = proc.stdout + proc.stderr
    figures = {}
    for ln in proc.stdout.splitlines():
        if m := FIGURE.match(ln.strip()):
            figures[m[1]] = float(m[2])
    ok = proc.returncode == 0 and not re.search(r"^\s*error", log, re.M | re.I)
    return ok, figures, log


# --- the DUT line: every bench places irs_amp with the pins in the interface's order

@pytest.mark.parametrize("bench", BENCHES)
def test_dut_pins(decks, bench):
    # irs_amp.sym's pins y1 y2 outp outn iout_p iout_n vdd vss land on the bench's nets
    # y1 y2 outp outn x1 x2 vdd GND; a symbol drawn with its pins elsewhere breaks this
    assert re.search(r"^xdut y1 y2 outp outn x1 x2 vdd GND irs_amp$", decks[bench], re.M)
    assert re.search(r"^ITRIMP x1 GND 0$", decks[bench], re.M)
    assert re.search(r"^ITRIMN x2 GND 0$", decks[bench], re.M)


# --- gain

@pytest.mark.parametrize("g0, lo_ok, hi_ok", [
    (19.59, False, True),   # just under gain_lo's 19.6
    (19.61, True, True),
    (20.39, True, True),
    (20.41, True, False),   # just over gain_hi's 20.4
])
def test_gain_limits(decks, tmp_path, g0, lo_ok, hi_ok):
    ok, f, log = run(tmp_path, decks["gain"], g0=g0)
    assert ok, log
    assert f["gain_min"] == pytest.approx(g0, rel=1e-5)
    assert f["gain_max"] == pytest.approx(g0, rel=1e-5)
    assert (f["gain_min"] >= 19.6) == lo_ok
    assert (f["gain_max"] <= 20.4) == hi_ok


@pytest.mark.parametrize("gs, vcm_min, vcm_max", [(0.01, 1.60, 1.98), (-0.01, 1.98, 1.60)])
def test_gain_worst_over_vcm_both_orders(decks, tmp_path, gs, vcm_min, vcm_max):
    ok, f, log = run(tmp_path, decks["gain"], gs=gs)
    assert ok, log
    assert f["gain_min"] == pytest.approx(20 * (1 + gs * (vcm_min - 1.8)), rel=1e-5)
    assert f["gain_max"] == pytest.approx(20 * (1 + gs * (vcm_max - 1.8)), rel=1e-5)
    assert f["gain_min_vcm"] == pytest.approx(vcm_min)
    assert f["gain_max_vcm"] == pytest.approx(vcm_max)


@pytest.mark.parametrize("g3, d_min_mv, d_max_mv", [(-2.0, 50, 1), (2.0, 1, 50)])
def test_gain_worst_over_d_both_orders(decks, tmp_path, g3, d_min_mv, d_max_mv):
    # incremental gain (Vod(d) - Vod(0)) / d = 20 (1 + g3 d^2) with no offset
    ok, f, log = run(tmp_path, decks["gain"], g3=g3)
    assert ok, log
    assert f["gain_min"] == pytest.approx(20 * (1 + g3 * (d_min_mv * 1e-3) ** 2), rel=1e-5)
    assert f["gain_max"] == pytest.approx(20 * (1 + g3 * (d_max_mv * 1e-3) ** 2), rel=1e-5)
    assert f["gain_min_d_mv"] == pytest.approx(d_min_mv)
    assert f["gain_max_d_mv"] == pytest.approx(d_max_mv)


def test_gain_subtracts_the_offset(decks, tmp_path):
    # 5 mV of input offset puts 100 mV at Vod(0); the incremental gain stays 20
    ok, f, log = run(tmp_path, decks["gain"], vos=5e-3)
    assert ok, log
    assert f["gain_min"] == pytest.approx(20, rel=1e-5)
    assert f["gain_max"] == pytest.approx(20, rel=1e-5)


# --- ac: bandwidth and peaking

def biquad_f3(f0, q):
    """-3 dB frequency of a second-order low pass f0, Q."""
    a = 1 - 1 / (2 * q * q)
    return f0 * math.sqrt(a + math.sqrt(a * a + 1))


def biquad_peak_db(q):
    z = 1 / (2 * q)
    return 0.0 if z >= 1 / math.sqrt(2) else -20 * math.log10(2 * z * math.sqrt(1 - z * z))


def q_for_peak(db):
    lo, hi = 1 / math.sqrt(2), 10.0
    for _ in range(100):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if biquad_peak_db(mid) < db else (lo, mid)
    return lo


@pytest.mark.parametrize("f0, met", [(4.95e6, False), (5.05e6, True)])
def test_bw_limit(decks, tmp_path, f0, met):
    ok, f, log = run(tmp_path, decks["ac"], f0=f0)
    assert ok, log
    assert f["bw_mhz"] == pytest.approx(f0 / 1e6, rel=2e-3)
    assert (f["bw_mhz"] >= 5.0) == met
    assert f["peaking_db"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("fs, vcm_least", [(0.5, 1.60), (-0.5, 1.98)])
def test_bw_least_over_vcm_both_orders(decks, tmp_path, fs, vcm_least):
    ok, f, log = run(tmp_path, decks["ac"], fs=fs)
    assert ok, log
    assert f["bw_mhz"] == pytest.approx(10 * (1 + fs * (vcm_least - 1.8)), rel=2e-3)
    assert f["bw_vcm"] == pytest.approx(vcm_least)


@pytest.mark.parametrize("db, met", [(0.95, True), (1.05, False)])
def test_peaking_limit(decks, tmp_path, db, met):
    q = q_for_peak(db)
    ok, f, log = run(tmp_path, decks["ac"], q0=q)
    assert ok, log
    assert f["peaking_db"] == pytest.approx(db, abs=0.02)
    assert (f["peaking_db"] <= 1.0) == met
    assert f["bw_mhz"] == pytest.approx(biquad_f3(10e6, q) / 1e6, rel=2e-3)


@pytest.mark.parametrize("qs, vcm_largest", [(0.5, 1.98), (-0.5, 1.60)])
def test_peaking_largest_over_vcm_both_orders(decks, tmp_path, qs, vcm_largest):
    q0 = q_for_peak(1.0)
    ok, f, log = run(tmp_path, decks["ac"], q0=q0, qs=qs)
    assert ok, log
    q = q0 * (1 + qs * (vcm_largest - 1.8))
    assert f["peaking_db"] == pytest.approx(biquad_peak_db(q), abs=0.02)
    assert f["peaking_vcm"] == pytest.approx(vcm_largest)


def test_bw_unmeasurable_fails(decks, tmp_path):
    # no -3 dB point under 1 GHz: the measure fails, and with it the run
    ok, f, log = run(tmp_path, decks["ac"], f0=5e9)
    assert not ok


# --- cmrr

@pytest.mark.parametrize("acmv", [1.62, 1.96])
def test_cmrr_least_over_vcm_both_ends(decks, tmp_path, acmv):
    # a narrow common-mode gain peak of 0.02 V/V at one grid point, 1e-4 elsewhere
    ok, f, log = run(tmp_path, decks["cmrr"], acm0=1e-4, acmk=0.02, acmv=acmv, acmw=0.002)
    assert ok, log
    acm = 1e-4 + 0.02
    assert f["cmrr_db"] == pytest.approx(20 * math.log10(20 / acm), abs=0.01)
    assert f["cmrr_vcm"] == pytest.approx(acmv)


@pytest.mark.parametrize("cmrr_db, met", [(54.9, False), (55.1, True)])
def test_cmrr_limit(decks, tmp_path, cmrr_db, met):
    acm = 20 / 10 ** (cmrr_db / 20)
    ok, f, log = run(tmp_path, decks["cmrr"], acm0=acm)
    assert ok, log
    assert f["cmrr_db"] == pytest.approx(cmrr_db, abs=0.01)
    assert (f["cmrr_db"] >= 55.0) == met


def test_cmrr_floor_without_common_mode_gain(decks, tmp_path):
    # a mismatch-free run: Acm near 0 is floored at 1e-9 V/V, about 206 dB
    ok, f, log = run(tmp_path, decks["cmrr"])
    assert ok, log
    assert f["cmrr_db"] == pytest.approx(20 * math.log10(20 / 1e-9), abs=0.01)


# --- noise

def test_noise_input_referred(decks, tmp_path):
    # outp carries kn times the noise of 1 MOhm: Vod's density over the gain of 20
    kn = 10.0
    ok, f, log = run(tmp_path, decks["noise"], kn=kn)
    assert ok, log
    vout = kn * math.sqrt(4 * KT * 1e6)
    assert f["vout_nv"] == pytest.approx(vout * 1e9, rel=1e-3)
    assert f["vn_nv"] == pytest.approx(vout / 20 * 1e9, rel=1e-3)
    guard = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_contrib.py"),
                            str(tmp_path / "noise_contrib.txt")],
                           capture_output=True, text=True)
    assert guard.returncode == 0, guard.stderr
    assert "noise_nan = 0" in guard.stdout.splitlines()
    # RN gives three vectors: its total, its thermal and its flicker part
    assert "noise_generators = 3" in guard.stdout.splitlines()


# --- supply

@pytest.mark.parametrize("ivs, idk, vcm, d_mv", [
    (100e-6, 0, 1.98, 0), (-100e-6, 0, 1.60, 0), (0, 1e-3, 1.60, 50), (-100e-6, 1e-3, 1.60, 50)])
def test_idd_worst_both_orders(decks, tmp_path, ivs, idk, vcm, d_mv):
    ok, f, log = run(tmp_path, decks["supply"], ivs=ivs, idk=idk)
    assert ok, log
    expect = 200e-6 + ivs * (vcm - 1.8) + idk * d_mv * 1e-3
    assert f["idd_ua"] == pytest.approx(expect * 1e6, rel=1e-6)
    assert f["idd_vcm"] == pytest.approx(vcm)
    assert f["idd_d_mv"] == pytest.approx(d_mv)


@pytest.mark.parametrize("i0, met", [(399.9e-6, True), (400.1e-6, False)])
def test_idd_limit(decks, tmp_path, i0, met):
    ok, f, log = run(tmp_path, decks["supply"], i0=i0)
    assert ok, log
    assert f["idd_ua"] == pytest.approx(i0 * 1e6, rel=1e-6)
    assert (f["idd_ua"] <= 400.0) == met


# --- settle

T_SETTLE = 318.3e-9  # 10 / (2 pi 5 MHz)


def critical_fx(ratio):
    """fx of a critically damped X (qx 0.5) whose deviation at the settling time is ratio
    times the band (1 % of the step): (1 + w t) exp(-w t) = 0.01 ratio, the step taken at
    the middle of its 1 ns edge."""
    t = T_SETTLE - 0.5e-9
    lo, hi = 1e6, 1e9
    for _ in range(200):
        w = (lo + hi) / 2
        lo, hi = (w, hi) if (1 + w * t) * math.exp(-w * t) > 0.01 * ratio else (lo, w)
    return lo / (2 * math.pi)


def test_settle_met(decks, tmp_path):
    ok, f, log = run(tmp_path, decks["settle"])
    assert ok, log
    assert f["settled"] == 1
    assert f["dev_band_max"] < 0.01


@pytest.mark.parametrize("ratio, settled", [(0.95, 1), (1.05, 0)])
def test_settle_band_limit(decks, tmp_path, ratio, settled):
    ok, f, log = run(tmp_path, decks["settle"], fx=critical_fx(ratio), qx=0.5)
    assert ok, log
    assert f["dev_band_max"] == pytest.approx(ratio, rel=0.02)
    assert f["r_x1_a"] == pytest.approx(ratio, rel=0.02)
    assert f["settled"] == settled


def test_settle_sees_a_mode_of_x_alone(decks, tmp_path):
    # X1 and X2 ring at 10 MHz with Q 20 (decay 0.64 us): settle fails, while the ac
    # bench, which reads Vod only, sees no peaking (second review, case 1)
    ok, f, log = run(tmp_path, decks["settle"], fx=10e6, qx=20)
    assert ok, log
    assert f["settled"] == 0
    assert f["r_x1_a"] > 1 and f["r_x1_b"] > 1
    assert f["r_op_a"] < 1
    ok, f, log = run(tmp_path, decks["ac"], fx=10e6, qx=20)
    assert ok, log
    assert f["peaking_db"] == pytest.approx(0, abs=1e-3)


def test_settle_sees_a_growing_output(decks, tmp_path):
    ok, f, log = run(tmp_path, decks["settle"], q0=-5)
    assert ok, log
    assert f["settled"] == 0
    assert f["r_op_a"] > 1


# --- untrimmed offset

@pytest.mark.parametrize("vos", [1.5e-3, -2.5e-3])
def test_untrimmed_offset_both_signs(decks, tmp_path, vos):
    ok, f, log = run(tmp_path, decks["untrimmed"], vos=vos)
    assert ok, log
    assert f["vos_uv"] == pytest.approx(vos * 1e6, rel=1e-4)
    assert f["vos_abs_uv"] == pytest.approx(abs(vos) * 1e6, rel=1e-4)
    assert f["gain_local"] == pytest.approx(20, rel=1e-5)


@pytest.mark.parametrize("vos, met", [(6.29e-3, True), (6.31e-3, False)])
def test_untrimmed_range_limit(decks, tmp_path, vos, met):
    # row untrimmed_abs: every sample within the trim range, 6300 uV
    ok, f, log = run(tmp_path, decks["untrimmed"], vos=-vos)
    assert ok, log
    assert (f["vos_abs_uv"] <= 6300.0) == met


# --- a missing or garbled stand-in ends every bench with an error

@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("dut", ["irs_amp_empty.spice", "irs_amp_seven_pins.spice", "no_such_file.spice"])
def test_bad_stand_in_fails(decks, tmp_path, bench, dut):
    ok, f, log = run(tmp_path, decks[bench], dut=dut)
    assert not ok, f


# --- tools/noise_contrib.py

def contrib(tmp_path, text, name="noise_contrib.txt", env_dir=False):
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    cmd = [sys.executable, str(ROOT / "tools" / "noise_contrib.py")]
    env = None
    if env_dir:
        env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    else:
        cmd.append(str(path))
    return subprocess.run(cmd, capture_output=True, text=True, env=env)


GOOD = """frequency = 1.000000e+05
inoise_spectrum = 5.8e-08
onoise.m.xdut.xc1.xna.msky130_fd_pr__nfet_g5v0d10v5 = 2.7e-07
onoise.m.xdut.xc1.xna.msky130_fd_pr__nfet_g5v0d10v5.id = 2.4e-07
onoise_rn = 1.2e-09
onoise_spectrum = 1.16e-06
"""


def test_contrib_counts(tmp_path):
    proc = contrib(tmp_path, GOOD, env_dir=True)
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.splitlines()[-2:] == ["noise_generators = 3", "noise_nan = 0"]


@pytest.mark.parametrize("bad", ["-nan", "nan", "-1.0e-09"])
def test_contrib_finds_a_bad_generator(tmp_path, bad):
    text = GOOD.replace("xna.msky130_fd_pr__nfet_g5v0d10v5.id = 2.4e-07",
                        f"xna.msky130_fd_pr__nfet_g5v0d10v5.id = {bad}")
    proc = contrib(tmp_path, text)
    assert proc.returncode == 0, proc.stderr
    assert "noise_nan = 1" in proc.stdout.splitlines()
    assert "bad generator: onoise.m.xdut.xc1.xna.msky130_fd_pr__nfet_g5v0d10v5.id" in proc.stdout


def test_contrib_zero_is_not_bad(tmp_path):
    proc = contrib(tmp_path, GOOD.replace("onoise_rn = 1.2e-09", "onoise_rn = 0.000000e+00"))
    assert proc.returncode == 0, proc.stderr
    assert "noise_nan = 0" in proc.stdout.splitlines()


@pytest.mark.parametrize("text", [
    None,                                                   # no file
    "",                                                     # empty
    GOOD + "Error: no such vector\n",                       # a line that is not NAME = VALUE
    GOOD.replace("= 2.7e-07", "= 2.7e-07x"),                # a value that is no number
    GOOD.replace("onoise_spectrum", "total"),               # no total
    "frequency = 1e5\ninoise_spectrum = 1e-8\nonoise_spectrum = 2e-7\n",  # no generator
])
def test_contrib_cannot_run(tmp_path, text):
    proc = contrib(tmp_path, text)
    assert proc.returncode == 2
    assert "noise_nan" not in proc.stdout


def test_contrib_needs_a_file_or_signoff_dir(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    proc = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_contrib.py")],
                          capture_output=True, text=True, env=env)
    assert proc.returncode == 2
