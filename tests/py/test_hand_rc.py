"""Tests of tools/hand_rc.py on the kit under $PDK_ROOT (default /opt/pdk).

tests/cases/hand_rc/*.csv (written here): the two rows at tt with one figure just inside or
just past a bound (hand figure x 0.9 or 1.1, times 1 -+ 1e-6), both at twice the hand figure,
a row missing at tt, a garbled number, no header line, a figure from the schematic netlist. tests/fixtures/hand_rc/signoff_values_234b5eb.csv is the
values.csv that `signoff run signoff/sicmatch.toml --only spec` wrote at commit 234b5eb.
"""

import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "hand_rc.py"
CASES = ROOT / "tests" / "cases" / "hand_rc"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
ROW = re.compile(r"^\| (\w+) \| \S+ \S+ \| (\S+) \S+ \| (\d+\.\d{6}) \| 0\.9 to 1\.1 \| (PASS|FAIL) \|$", re.M)


def run(values, pdk_root=PDK_ROOT):
    return subprocess.run([sys.executable, str(TOOL), str(values), "--pdk-root", str(pdk_root)],
                          capture_output=True, text=True, timeout=60)


def verdicts(proc):
    """{figure: (hand, ratio, verdict)}; the exit code and last line agree with the rows."""
    rows = {m[1]: m.group(2, 3, 4) for m in ROW.finditer(proc.stdout)}
    failed = sum(v[2] == "FAIL" for v in rows.values())
    assert set(rows) == {"r_unit_ohm", "c_group_ff"}, proc.stdout + proc.stderr
    assert proc.stdout.splitlines()[-1] == f"hand_rc: 2 figures at tt, {failed} failed: {'FAIL' if failed else 'PASS'}"
    assert proc.returncode == (1 if failed else 0)
    return rows


def cannot_run(proc, message):
    assert proc.returncode == 2 and proc.stdout == "", proc.stdout + proc.stderr
    assert re.fullmatch(r"hand_rc: cannot run: .*" + message + r".*: FAIL\n", proc.stderr), proc.stderr


def test_signoff_run_passes_with_the_page_s_hand_figures():
    proc = run(ROOT / "tests" / "fixtures" / "hand_rc" / "signoff_values_234b5eb.csv")
    assert verdicts(proc) == {"r_unit_ohm": ("1470.734890", "1.000000", "PASS"),
                              "c_group_ff": ("824.180000", "1.010459", "PASS")}
    for line in ("kit: rhead_ps = 345.8312 ohm/sq (continuous/models_resistors.spice:218)",
                 "kit: sw_cap_mim_dw = 1.5e-07 m (continuous/parameters_cap_nom.spice:21)",
                 "hand: head = 717.563575 ohm", "hand: body = 753.171315 ohm", "hand: one unit = 206.045000 fF"):
        assert line in proc.stdout.splitlines(), line


@pytest.mark.parametrize("case,want", [
    ("inside_r_low_c_high", {"r_unit_ohm": ("0.900001", "PASS"), "c_group_ff": ("1.099999", "PASS")}),
    ("inside_r_high_c_low", {"r_unit_ohm": ("1.099999", "PASS"), "c_group_ff": ("0.900001", "PASS")}),
    ("r_past_low", {"r_unit_ohm": ("0.899999", "FAIL"), "c_group_ff": ("1.000000", "PASS")}),
    ("r_past_high", {"r_unit_ohm": ("1.100001", "FAIL"), "c_group_ff": ("1.000000", "PASS")}),
    ("c_past_low", {"r_unit_ohm": ("1.000000", "PASS"), "c_group_ff": ("0.899999", "FAIL")}),
    ("c_past_high", {"r_unit_ohm": ("1.000000", "PASS"), "c_group_ff": ("1.100001", "FAIL")}),
    ("twice", {"r_unit_ohm": ("2.000000", "FAIL"), "c_group_ff": ("2.000000", "FAIL")}),
])
def test_bounds(case, want):
    assert {k: v[1:] for k, v in verdicts(run(CASES / f"{case}.csv")).items()} == want


@pytest.mark.parametrize("case,message", [
    ("absent", r"absent\.csv: .*No such file"),
    ("no_r_unit_at_tt", r"row r_unit_ohm at tt is given 0 times, not once"),
    ("garbled_value", r"garbled_value\.csv:3: value '832\.8fF' is not a finite number"),
    ("no_header", r"no_header\.csv:1: the header is not row,where,value,unit,netlist"),
    ("netlist_schematic", r"netlist_schematic\.csv:2: .*: not unit ohm, netlist layout"),
])
def test_values_cannot_run(case, message):
    assert (CASES / f"{case}.csv").exists() == (case != "absent")
    cannot_run(run(CASES / f"{case}.csv"), message)


def fake_kit(tmp_path, rel, drop):
    """A PDK root whose libs.tech/combined links to the real kit's, but for file rel without
    the lines that match drop (rel missing when drop is None)."""
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    real = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
    for sub in ("continuous", "rescap"):
        (combined / sub).mkdir(parents=True)
        for f in (real / sub).iterdir():
            (combined / sub / f.name).symlink_to(f)
    (combined / rel).unlink()
    if drop is not None:
        lines = (real / rel).read_text().splitlines(keepends=True)
        (combined / rel).write_text("".join(ln for ln in lines if not re.match(drop, ln)))
    return tmp_path


@pytest.mark.parametrize("rel,drop,message", [
    ("continuous/parameters_cap_nom.spice", r"\.param sw_cap_mim_ca ", r"sw_cap_mim_ca is given 0 times"),
    ("continuous/models_resistors.spice", r"\+ rhead_ps ", r"sky130_fd_pr__res_high_po: rhead_ps is given 0 times"),
    ("continuous/parameters_res_nom.spice", None, r"kit file \S+parameters_res_nom\.spice: .*No such file"),
], ids=["mim_ca_missing", "rhead_ps_missing", "file_missing"])
def test_kit_value_missing_cannot_run(tmp_path, rel, drop, message):
    cannot_run(run(CASES / "twice.csv", pdk_root=fake_kit(tmp_path, rel, drop)), message)


def test_fake_kit_without_a_change_runs(tmp_path):
    root = fake_kit(tmp_path, "continuous/parameters_cap_nom.spice", r"(?!)")
    assert verdicts(run(CASES / "twice.csv", pdk_root=root))["c_group_ff"][0] == "824.180000"
