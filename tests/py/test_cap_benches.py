"""Tests of the capacitance benches tb_pair_cap and tb_mirror_cap (benches/*.sch, netlisted
by `make benches`): the decks run in ngspice with an ideal stand-in for the cell
(tests/cases/cap_benches/), whose capacitances the test sets, in place of the extracted
cell that the sign-off supplies. No kit model is loaded.

Each case checks the printed figures against the capacitors: each net's capacitance,
the largest ratio error picked whichever part and whichever net is the larger, values
just inside and just past the rows' 2 % limit, and a stand-in that is empty or has the
wrong pins, which must end the run with no figure. The tests fail when ngspice or
xschem is not on PATH.
"""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "cap_benches"
PAIR_CELL = "inp"
MIRROR_CELL = "mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture(scope="module")
def decks():
    """The two netlisted decks, made by the project's own target."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    proc = subprocess.run(["make", "--no-print-directory", "benches"], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return {name: (ROOT / "build" / "benches" / f"tb_{name}.spice").read_text()
            for name in ("pair_cap", "mirror_cap")}


def strip_cell(deck, cell):
    """The deck without the cell's own subcircuit or include (the sign-off drops them)."""
    out, skip = [], False
    for ln in deck.splitlines():
        low = ln.strip().lower()
        if low.startswith(".subckt ") and low.split()[1] == cell.lower():
            skip = True
            continue
        if skip:
            skip = not low.startswith(".ends")
            continue
        if low.startswith(".include") and f"{cell.lower()}.spice" in low:
            continue
        out.append(ln)
    return out


def run(tmp_path, deck, cell, dut, params):
    """Runs the deck with DUT (a file of CASES) in place of CELL; returns (rc, figures, log)."""
    lines = strip_cell(deck, cell)
    assert lines[0].startswith("*"), "the deck's first line is its title"
    head = [".param vdd=3.3"] + [f".param {k}={v}" for k, v in params.items()]
    end = max(i for i, ln in enumerate(lines) if ln.strip().lower() == ".end")
    text = "\n".join(lines[:1] + head + lines[1:end] + [f".include {CASES / dut}", ".end"]) + "\n"
    path = tmp_path / "run.sp"
    path.write_text(text)
    proc = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for ln in proc.stdout.splitlines():
        if m := FIGURE.match(ln.strip()):
            figures[m[1]] = float(m[2])
    return proc.returncode, figures, proc.stdout + proc.stderr


def pct(a, b):
    return abs(a / b - 1) * 100


# pair: (cga, cgb, cda, cdb) in fF; the stand-in adds 1 fF to both GA and DA.
PAIR_CASES = {
    "drain_larger": (80, 82, 20, 20.2),
    "drain_larger_b_first": (82, 81, 20.2, 21.5),
    "gate_larger": (89, 80, 19, 20.2),
    "gate_larger_b_first": (79, 90, 19.5, 20.2),
    "gate_just_inside": (99.9, 99, 19, 20),
    "gate_just_past": (100, 99, 19, 20),
    "drain_just_inside": (79, 80, 20.41, 21),
    "drain_just_past": (79, 80, 20.43, 21),
}


@pytest.mark.parametrize("case", sorted(PAIR_CASES))
def test_pair_figures(tmp_path, decks, case):
    cga, cgb, cda, cdb = PAIR_CASES[case]
    rc, fig, log = run(tmp_path, decks["pair_cap"], PAIR_CELL, "pair_dut.spice",
                       {"cga": f"{cga}f", "cgb": f"{cgb}f", "cda": f"{cda}f", "cdb": f"{cdb}f"})
    assert rc == 0, log
    want = {"ga_ff": cga + 1, "gb_ff": cgb, "da_ff": cda + 1, "db_ff": cdb}
    for k, v in want.items():
        assert fig[k] == pytest.approx(v, rel=1e-6), (k, log)
    gate, drain = pct(cga + 1, cgb), pct(cda + 1, cdb)
    assert fig["gate_sym_pct"] == pytest.approx(gate, rel=1e-5)
    assert fig["drain_sym_pct"] == pytest.approx(drain, rel=1e-5)
    assert fig["sym_pct"] == pytest.approx(max(gate, drain), rel=1e-5)


def test_pair_limit_cases_straddle_two_percent(tmp_path, decks):
    """The just-inside cases read under 2 %, the just-past ones over it."""
    for case, inside in (("gate_just_inside", True), ("gate_just_past", False),
                         ("drain_just_inside", True), ("drain_just_past", False)):
        cga, cgb, cda, cdb = PAIR_CASES[case]
        sub = tmp_path / case
        sub.mkdir()
        rc, fig, log = run(sub, decks["pair_cap"], PAIR_CELL, "pair_dut.spice",
                           {"cga": f"{cga}f", "cgb": f"{cgb}f", "cda": f"{cda}f", "cdb": f"{cdb}f"})
        assert rc == 0, log
        assert (fig["sym_pct"] <= 2.0) == inside, (case, fig["sym_pct"])
        assert 1.9 < fig["sym_pct"] < 2.1, (case, fig["sym_pct"])


@pytest.mark.parametrize("dut,says", [("pair_dut_empty.spice", "tb_pair_cap: no figure"),
                                       ("pair_dut_five_pins.spice", "Error")])
def test_pair_bad_cell_gives_no_figure(tmp_path, decks, dut, says):
    rc, fig, log = run(tmp_path, decks["pair_cap"], PAIR_CELL, dut, {})
    assert rc != 0, log
    assert not fig, log
    assert says in log, log


# mirror: (cd0, cd1, cd2) in fF; the stand-in adds 0.5 fF to D0.
MIRROR_CASES = {
    "d0_larger": (10, 10.3, 40),
    "d1_larger": (10.5, 10, 40),
    "just_inside": (9.695, 10, 40),
    "just_past": (9.705, 10, 40),
}


@pytest.mark.parametrize("case", sorted(MIRROR_CASES))
def test_mirror_figures(tmp_path, decks, case):
    cd0, cd1, cd2 = MIRROR_CASES[case]
    rc, fig, log = run(tmp_path, decks["mirror_cap"], MIRROR_CELL, "mirror_dut.spice",
                       {"cd0": f"{cd0}f", "cd1": f"{cd1}f", "cd2": f"{cd2}f"})
    assert rc == 0, log
    assert fig["vref"] == pytest.approx(1.0, rel=1e-6)
    want = {"d0_ff": cd0 + 0.5, "d1_ff": cd1, "d2_ff": cd2}
    for k, v in want.items():
        assert fig[k] == pytest.approx(v, rel=1e-6), (k, log)
    sym = pct(cd0 + 0.5, cd1)
    assert fig["sym_pct"] == pytest.approx(sym, rel=1e-5)
    if case == "just_inside":
        assert 1.9 < fig["sym_pct"] <= 2.0
    if case == "just_past":
        assert 2.0 < fig["sym_pct"] < 2.1


def test_mirror_no_capacitance_gives_no_figure(tmp_path, decks):
    rc, fig, log = run(tmp_path, decks["mirror_cap"], MIRROR_CELL, "mirror_dut_no_cap.spice", {})
    assert rc != 0, log
    assert set(fig) == {"vref"}, log
    assert "tb_mirror_cap: no figure" in log, log


def test_mirror_missing_cell_gives_no_figure(tmp_path, decks):
    """No subcircuit at all: ngspice cannot build the circuit."""
    empty = tmp_path / "none.spice"
    empty.write_text("* no subcircuit\n")
    rc, fig, log = run(tmp_path, decks["mirror_cap"], MIRROR_CELL, str(empty), {})
    assert rc != 0, log
    assert not fig, log
