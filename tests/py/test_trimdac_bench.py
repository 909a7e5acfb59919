"""Tests of the trimdac dnl bench (benches/tb_trimdac_dnl.sch, netlisted by `make benches`)
with its post-processing (tools/dnl.py): the deck runs in ngspice with an ideal stand-in of
trimdac (tests/cases/dnl_bench/), whose bit weights w0 to w5 the test sets, in place of the
block's netlist that the sign-off supplies. No kit model is loaded.

Checked: each of the 64 codes drives b0 to b5 as its binary digits and the deck writes
I(iout_p) - I(iout_n) for it; the unit current follows the bench's ibias; an MSB step just
past -1 LSB reads under -1 and one just inside reads above; a stand-in that does not respond
ends the run with an error and no file. The tests fail when ngspice or xschem is not on PATH.
"""

import pathlib
import re
import shutil
import subprocess
import sys

import pytest
from test_cap_benches import strip_cell  # the deck without the cell's own subcircuit

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "dnl_bench"
IU = 18.9e-9  # the bench's ibias (blocks/trimdac/sizes.tcl), checked in test_dut_line
FIGURE = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture(scope="module")
def deck():
    """The netlisted deck, made by the project's own target."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    proc = subprocess.run(["make", "--no-print-directory", "benches"], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return (ROOT / "build" / "benches" / "tb_trimdac_dnl.spice").read_text()


def run(tmp_path, deck, dut="trimdac_ideal.spice", **weights):
    """Runs the deck on DUT with bit weights w0..w5 (default 1), then tools/dnl.py on the file
    it wrote. Returns (deck ok, {code: idiff}, figures of dnl.py, log)."""
    lines = strip_cell(deck, "trimdac")
    assert lines[0].startswith("*"), "the deck's first line is its title"
    w = {f"w{k}": 1.0 for k in range(6)}
    w.update(weights)
    # Tight tolerances: near DNL -1 the stand-in's branch currents change by 6e-5 of
    # themselves from code 31 to 32, under ngspice's default reltol 1e-3, and its ideal
    # sources would keep the currents of code 31 (the block's own netlist at tt reads the
    # same currents within 1e-14 A with and without these options: the doc folder's
    # trimdac page).
    head = [".param vdd=3.3", ".options reltol=1e-6 abstol=1e-15"]
    head += [f".param {k}={v!r}" for k, v in w.items()]
    end = max(i for i, ln in enumerate(lines) if ln.strip().lower() == ".end")
    text = "\n".join(lines[:1] + head + lines[1:end] + [f".include {CASES / dut}", ".end"]) + "\n"
    (tmp_path / "run.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)
    log = proc.stdout + proc.stderr
    ok = proc.returncode == 0 and not re.search(r"^\s*error", log, re.M | re.I)
    sweep, figures = {}, {}
    out = tmp_path / "dnl_codes.txt"
    if out.exists():
        for ln in out.read_text().splitlines():
            code, value = ln.split()
            sweep[round(float(code))] = float(value)
        post = subprocess.run([sys.executable, str(ROOT / "tools" / "dnl.py"), str(out)],
                              capture_output=True, text=True, timeout=60)
        assert post.returncode == 0, post.stderr
        for ln in post.stdout.splitlines():
            if m := FIGURE.match(ln.strip()):
                figures[m[1]] = float(m[2])
    return ok, sweep, figures, log


def expected(code, w):
    """I(iout_p) - I(iout_n) of the stand-in at code, in A."""
    on = sum((1 << k) * w[k] for k in range(6) if code >> k & 1)
    off = sum((1 << k) * w[k] for k in range(6) if not code >> k & 1)
    return IU * (on - off)


def test_dut_line(deck):
    # trimdac.sym's pins iout_p iout_n b0..b5 ibias vdd vss land on the bench's nets
    assert re.search(r"^xdut iout_p iout_n b0 b1 b2 b3 b4 b5 ibias vdd GND trimdac$", deck, re.M)
    assert re.search(r"^VP iout_p GND 1\.8$", deck, re.M)
    assert re.search(r"^VN iout_n GND 1\.8$", deck, re.M)
    assert re.search(r"^IBIAS vdd ibias 18\.9n$", deck, re.M)
    assert re.search(r"^set trimdac::size\(iu\) 18\.9n ", (ROOT / "blocks" / "trimdac" / "sizes.tcl")
                     .read_text(), re.M)


def test_each_code_drives_its_bits(deck, tmp_path):
    # unequal weights: a bit wired to the wrong digit of the code moves some code's current
    w = [1.01, 0.98, 1.03, 0.99, 1.02, 0.995]
    ok, sweep, figures, log = run(tmp_path, deck, **{f"w{k}": v for k, v in enumerate(w)})
    assert ok, log
    assert sorted(sweep) == list(range(64))
    for code in range(64):
        assert sweep[code] == pytest.approx(expected(code, w), rel=1e-6, abs=1e-15), code


def test_ideal_weights_give_zero_dnl(deck, tmp_path):
    ok, sweep, f, log = run(tmp_path, deck)
    assert ok, log
    assert f["dnl_min_lsb"] == pytest.approx(0, abs=1e-5)
    assert f["inl_abs_lsb"] == pytest.approx(0, abs=1e-5)
    assert f["lsb_na"] == pytest.approx(2 * IU * 1e9, rel=1e-6)  # one unit moves to the other side


def w5_for(dnl32):
    """The MSB weight (w0..w4 = 1) whose step 31 -> 32 has DNL dnl32:
    DNL_32 = 63 (32 w5 - 31) / (31 + 32 w5) - 1."""
    return (31 * (dnl32 + 1) + 63 * 31) / (63 * 32 - 32 * (dnl32 + 1))


@pytest.mark.parametrize("dnl32, meets", [(-1.002, False), (-0.998, True)])
def test_msb_step_just_past_and_just_inside_minus_one(deck, tmp_path, dnl32, meets):
    ok, sweep, f, log = run(tmp_path, deck, w5=w5_for(dnl32))
    assert ok, log
    assert f["dnl_min_lsb"] == pytest.approx(dnl32, abs=1e-5)
    assert f["dnl_min_code"] == 32
    assert (f["dnl_min_lsb"] >= -1.0) == meets


def test_a_stand_in_that_does_not_respond_fails(deck, tmp_path):
    ok, sweep, f, log = run(tmp_path, deck, dut="trimdac_dead.spice")
    assert not ok
    assert "full-scale span of idiff is under 100 nA" in log
    assert not (tmp_path / "dnl_codes.txt").exists()
