"""Tests of the hand calculation: tools/hand_rc.py on the cases of tests/cases/hand_rc/ and on
the kit under $PDK_ROOT (default /opt/pdk).

tests/fixtures/hand_rc/signoff_run/ (written by the sign-off tool, so a fixture) holds values.csv
and the tt decks resarray/tt/run.sp and caparray/tt/run.sp of
`signoff run signoff/sicmatch.toml --only spec` on commit 234b5eb with the stretch rows r_unit_ohm
and c_group_ff (doc/hand_rc.md). The values_*.csv cases are that values.csv with one change
each. The bound and fault cases are written into tmp_path from the tool's own hand figures.
The ngspice test fails when ngspice is not on PATH.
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
TOOL = ROOT / "tools" / "hand_rc.py"
CASES = ROOT / "tests" / "cases" / "hand_rc"
RUN = ROOT / "tests" / "fixtures" / "hand_rc" / "signoff_run"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
RUN_PDK_ROOT = "/opt/pdk"  # the kit the decks of signoff_run/ load

spec = importlib.util.spec_from_file_location("hand_rc", TOOL)
hand_rc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand_rc)

ROW = re.compile(r"^\| (?P<figure>\w+) \| (?P<sim>\S+) (?P<unit>\S+) \| (?P<hand>\S+) (?P=unit) \| "
                 r"(?P<ratio>\d+\.\d{4}) \| 0\.9 to 1\.1 \| (?P<verdict>PASS|FAIL) \|$")
LAST = re.compile(r"^hand_rc: 2 figures at tt, (?P<failed>\d) failed: (?P<verdict>PASS|FAIL)$")
HEADER = "row,where,value,unit,netlist"

# The kit's hand figures at tt (sky130A of $PDK_ROOT, libs.tech/combined).
HAND_R_UNIT_OHM = 1470.734890
HAND_C_GROUP_FF = 824.180000
# The libs.ref figure of one unit (the tool's former hand figure, doc/hand_rc.md).
LIBS_REF_R_UNIT_OHM = 1715.9845


def run(values, decks=RUN, pdk_root=PDK_ROOT):
    argv = [sys.executable, str(TOOL), str(values), "--decks", str(decks), "--pdk-root", str(pdk_root)]
    return subprocess.run(argv, capture_output=True, text=True, timeout=60)


def table(proc):
    """figure -> row match; every stdout line is a header, deck, kit, hand or table line."""
    rows, last = {}, None
    for ln in proc.stdout.splitlines():
        if m := ROW.match(ln):
            rows[m["figure"]] = m
        elif m := LAST.match(ln):
            last = m
        else:
            assert re.match(r"^(hand_rc: kit |deck: \S+ \((r_unit_ohm|c_group_ff)\) includes |"
                            r"(deck|kit): (r_unit_ohm|c_group_ff): [\w.]+ = |"
                            r"hand: (r_unit_ohm|c_group_ff) |\| figure \||\|---)", ln), ln
    assert set(rows) == {"r_unit_ohm", "c_group_ff"} and last, proc.stdout + proc.stderr
    failed = sum(m["verdict"] == "FAIL" for m in rows.values())
    assert int(last["failed"]) == failed
    assert last["verdict"] == ("FAIL" if failed else "PASS")
    assert proc.returncode == (1 if failed else 0), proc.stderr
    return rows


def cannot_run(proc, message):
    assert proc.returncode == 2 and proc.stdout == "", proc.stdout + proc.stderr
    assert re.search(r"^hand_rc: cannot run: .*" + message + r".*: FAIL$", proc.stderr, re.M), proc.stderr


def kits(decks=RUN, pdk_root=PDK_ROOT):
    kr = hand_rc.kit_for("r_unit_ohm", str(decks), str(pdk_root)).read("r")
    kc = hand_rc.kit_for("c_group_ff", str(decks), str(pdk_root)).read("c")
    return kr, kc


def params(**change):
    k = {"res_high_po_0p35.w": 0.35, "sw_polycd": 0.0, "rhead_ps": 300.0, "sw_poly_head_res": 1.0,
         "sw_sky130_fd_pr__res_high_po_rs": 300.0, "tc1sky130_fd_pr__res_generic_pobody": 0.0,
         "tc2sky130_fd_pr__res_generic_pobody": 0.0, "rbody_model.tnom": 30.0, "temp": 30.0,
         "sw_cap_mim_ca": 1e-15, "sw_cap_mim_dw": 0.0}
    k.update(change)
    return k


# --- the hand formulas against fixed numbers

W035 = 0.35 - 0.001 - 0.0672 * 0.34   # weff at w 0.35 um, sw_polycd 0: 0.326152 um


@pytest.mark.parametrize("change,at,ohm", [
    ({}, {}, 300 / (W035 + 0.1558) + 300 * 0.757 / W035),
    ({"rhead_ps": 0.0}, {"l_um": 1.753}, 300 * 2.0 / W035),
    ({"sw_sky130_fd_pr__res_high_po_rs": 0.0, "sw_poly_head_res": 1.5}, {}, 450 / (W035 + 0.1558)),
    ({"rhead_ps": 0.0, "res_high_po_0p35.w": 0.999}, {"l_um": 0.753}, 300 * 1.0 / 0.998),
    ({"rhead_ps": 0.0, "res_high_po_0p35.w": 1.001, "sw_polycd": 1e-9}, {"l_um": 0.753},
     300 * 1.0 / (1.001 - 0.001 + 2e-3 + 2e-9)),
    ({"rhead_ps": 0.0, "tc1sky130_fd_pr__res_generic_pobody": 1e-3, "tc2sky130_fd_pr__res_generic_pobody": 1e-5,
      "temp": 80.0}, {}, 300 * 0.757 / W035 * (1 + 0.05 + 0.025)),
    ({"sw_sky130_fd_pr__res_high_po_rs": 0.0, "tc1sky130_fd_pr__res_generic_pobody": 1e-3, "temp": 80.0}, {},
     300 / (W035 + 0.1558)),
], ids=["head_plus_body", "body_leff", "head_factor", "weff_wide_no_crowding", "weff_polycd",
        "body_tc_about_tnom", "head_has_no_tc"])
def test_r_unit_formula(change, at, ohm):
    assert hand_rc.r_unit(params(**change), **at)[0] == pytest.approx(ohm, rel=1e-12)


@pytest.mark.parametrize("change,ff", [
    ({}, 4 * 100.0),
    ({"sw_cap_mim_dw": 0.15e-6}, 4 * 10.15 ** 2),
    ({"sw_cap_mim_ca": 2e-15, "sw_cap_mim_dw": -0.5e-6}, 4 * 2 * 9.5 ** 2),
], ids=["area", "area_widened", "area_narrowed"])
def test_c_group_formula(change, ff):
    assert hand_rc.c_group_ff(params(**change))[0] == pytest.approx(ff, rel=1e-12)


def test_corner_value_form():
    m = hand_rc.CORNER_VALUE.fullmatch("{325.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)")
    assert m and (m.group(1), m.group(2)) == ("325.0", "0.0")
    assert hand_rc.CORNER_VALUE.fullmatch("{2e-15+corner_factor*1e-16}")
    assert not hand_rc.CORNER_VALUE.fullmatch("{325.0+corner_factor*0.0} + 5")


def test_kit_values_and_hand_figures():
    kr, kc = kits()
    expect_r = {"sw_sky130_fd_pr__res_high_po_rs": (325.0, "continuous/parameters_res_nom.spice:17"),
                "sw_poly_head_res": (1.0, "continuous/parameters_res_nom.spice:19"),
                "sw_polycd": (0.0, "continuous/parameters_fet_tt.spice:19"),
                "tc1sky130_fd_pr__res_generic_pobody": (0.514e-3, "continuous/models_resistors.spice:79"),
                "tc2sky130_fd_pr__res_generic_pobody": (0.122e-5, "continuous/models_resistors.spice:80"),
                "res_high_po_0p35.w": (0.35, "rescap/sky130_fd_pr__model__res.model.spice:41"),
                "rhead_ps": (345.8312, "continuous/models_resistors.spice:218"),
                "rbody_model.tnom": (30.0, "continuous/models_resistors.spice:235")}
    expect_c = {"sw_cap_mim_ca": (2e-15, "continuous/parameters_cap_nom.spice:20"),
                "sw_cap_mim_dw": (1.5e-7, "continuous/parameters_cap_nom.spice:21")}
    for k, expect in ((kr, expect_r), (kc, expect_c)):
        for name, (value, place) in expect.items():
            assert k.values[name] == (pytest.approx(value, rel=1e-12), "libs.tech/combined/" + place), name
        assert {n: k[n] for n in ("mc_mm_switch", "mc_pr_switch", "corner_factor", "temp")} == \
            {"mc_mm_switch": 0, "mc_pr_switch": 0, "corner_factor": 1, "temp": 27}
    assert hand_rc.r_unit(kr)[0] == pytest.approx(HAND_R_UNIT_OHM, abs=1e-6)
    assert hand_rc.c_group_ff(kc)[0] == pytest.approx(HAND_C_GROUP_FF, abs=1e-6)


def test_decks_load_the_combined_typical_files():
    kr, kc = kits()
    expect = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
              "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
              "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
              "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
              "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
              "rescap/res_typical__cap_typical__lin.spice"]
    for k in (kr, kc):
        assert k.deck_files == ["libs.tech/combined/" + f for f in expect]
        assert "libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice" in k.files


def test_hand_figures_match_ngspice_on_the_same_models(tmp_path):
    """ngspice on the files that the tt decks load gives the hand figures."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    includes = [ln for ln in (RUN / "resarray/tt/run.sp").read_text().splitlines()
                if ln.lower().startswith(".include") and ln.split()[1] != "cells.spice"]
    assert len(includes) == 13
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "unit.sp").write_text("""* one res_high_po_0p35 unit and one cap_mim_m3_1 unit, the tt decks' models
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
""" + "\n".join(includes) + """
.temp 27
X1 a 0 0 sky130_fd_pr__res_high_po_0p35 l=0.51
V1 a 0 0.05
XC c 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
VC c 0 0 AC 1
.control
set numdgt=12
op
let r_unit_ohm = 0.05 / abs(i(V1))
print r_unit_ohm
ac lin 1 1e6 1e6
let c_unit_ff = abs(imag(i(VC))) / (2 * pi * 1e6) * 1e15
print c_unit_ff
.endc
.end
""")
    proc = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    got = dict(re.findall(r"^(r_unit_ohm|c_unit_ff) = (\S+)$", proc.stdout, re.M))
    assert proc.returncode == 0 and set(got) == {"r_unit_ohm", "c_unit_ff"}, proc.stdout + proc.stderr
    kr, kc = kits()
    assert float(got["r_unit_ohm"]) == pytest.approx(hand_rc.r_unit(kr)[0], rel=1e-9)
    assert 4 * float(got["c_unit_ff"]) == pytest.approx(hand_rc.c_group_ff(kc)[0], rel=1e-9)


# --- the tool on the values.csv and decks of a sign-off run

def test_signoff_run():
    rows = table(run(RUN / "values.csv", decks=RUN, pdk_root=RUN_PDK_ROOT))
    r, c = rows["r_unit_ohm"], rows["c_group_ff"]
    assert (r["sim"], r["unit"], r["hand"], r["ratio"], r["verdict"]) == \
        ("1470.734890", "ohm", "1470.734890", "1.0000", "PASS")
    assert (c["sim"], c["unit"], c["hand"], c["ratio"], c["verdict"]) == \
        ("832.799880", "fF", "824.180000", "1.0105", "PASS")


def test_decks_default_to_the_folder_of_values():
    argv = [sys.executable, str(TOOL), str(RUN / "values.csv"), "--pdk-root", RUN_PDK_ROOT]
    proc = subprocess.run(argv, capture_output=True, text=True, timeout=60)
    assert table(proc)["r_unit_ohm"]["ratio"] == "1.0000"


def test_output_names_files_and_parameters():
    out = run(RUN / "values.csv").stdout.splitlines()
    for line in (
            "kit: r_unit_ohm: sw_sky130_fd_pr__res_high_po_rs = 325 ohm/sq "
            "(libs.tech/combined/continuous/parameters_res_nom.spice:17)",
            "kit: r_unit_ohm: rhead_ps = 345.8312 ohm/sq (libs.tech/combined/continuous/models_resistors.spice:218)",
            "kit: r_unit_ohm: rbody_model.tnom = 30 C (libs.tech/combined/continuous/models_resistors.spice:235)",
            "kit: c_group_ff: sw_cap_mim_ca = 2e-15 F/um^2 (libs.tech/combined/continuous/parameters_cap_nom.spice:20)",
            "kit: c_group_ff: sw_cap_mim_dw = 1.5e-07 m (libs.tech/combined/continuous/parameters_cap_nom.spice:21)",
            "deck: r_unit_ohm: temp = 27 C (resarray/tt/run.sp:21)",
            "deck: c_group_ff: mc_mm_switch = 0 (caparray/tt/run.sp:2)"):
        assert line in out, line


# --- the bounds: just inside and just past 0.9 and 1.1, for each figure

def write_values(path, r_unit_ohm, c_group_ff, netlist="layout"):
    path.write_text(f"{HEADER}\nr_unit_ohm,tt,{r_unit_ohm!r},ohm,{netlist}\nc_group_ff,tt,{c_group_ff!r},fF,{netlist}\n")
    return path


@pytest.mark.parametrize("figure", ["r_unit_ohm", "c_group_ff"])
@pytest.mark.parametrize("ratio,verdict", [
    (0.9 * (1 + 1e-6), "PASS"), (0.9 * (1 - 1e-6), "FAIL"),
    (1.1 * (1 - 1e-6), "PASS"), (1.1 * (1 + 1e-6), "FAIL"),
], ids=["0.9_inside", "0.9_past", "1.1_inside", "1.1_past"])
def test_bounds(tmp_path, figure, ratio, verdict):
    kr, kc = kits()
    hand = {"r_unit_ohm": hand_rc.r_unit(kr)[0], "c_group_ff": hand_rc.c_group_ff(kc)[0]}
    sim = dict(hand, **{figure: hand[figure] * ratio})
    rows = table(run(write_values(tmp_path / "values.csv", sim["r_unit_ohm"], sim["c_group_ff"])))
    assert rows[figure]["verdict"] == verdict
    other = ({"r_unit_ohm", "c_group_ff"} - {figure}).pop()
    assert (rows[other]["ratio"], rows[other]["verdict"]) == ("1.0000", "PASS")


# --- faults in the simulated figure: caught, or inside the bounds

def fault_cases():
    kr, kc = kits()
    r, tr = hand_rc.r_unit(kr)
    c, tc = hand_rc.c_group_ff(kc)
    wiring = 832.79988 - c                              # the extracted group's wiring, 8.620 fF
    no_dw = 4 * kc["sw_cap_mim_ca"] * 10 * 10 * 1e15     # the MIM without its widened sides
    return {
        "r_twice": ((2 * r, c), "r_unit_ohm", "2.0000", "FAIL"),
        "r_half": ((r / 2, c), "r_unit_ohm", "0.5000", "FAIL"),
        "r_no_head": ((tr["rbody"], c), "r_unit_ohm", "0.5121", "FAIL"),
        "r_no_body": ((tr["rhead"], c), "r_unit_ohm", "0.4879", "FAIL"),
        "r_libs_ref_model": ((LIBS_REF_R_UNIT_OHM, c), "r_unit_ohm", "1.1668", "FAIL"),
        "c_twice": ((r, 2 * (c + wiring)), "c_group_ff", "2.0209", "FAIL"),
        "c_half": ((r, (c + wiring) / 2), "c_group_ff", "0.5052", "FAIL"),
        "c_one_unit": ((r, tc["carea"] + wiring), "c_group_ff", "0.2605", "FAIL"),
        "c_wiring": ((r, c + wiring), "c_group_ff", "1.0105", "PASS"),
        "c_no_widened_sides": ((r, no_dw + wiring), "c_group_ff", "0.9811", "PASS"),
    }


@pytest.mark.parametrize("case", ["r_twice", "r_half", "r_no_head", "r_no_body", "r_libs_ref_model",
                                  "c_twice", "c_half", "c_one_unit", "c_wiring", "c_no_widened_sides"])
def test_faults(tmp_path, case):
    (sim_r, sim_c), figure, ratio, verdict = fault_cases()[case]
    rows = table(run(write_values(tmp_path / "values.csv", sim_r, sim_c)))
    assert (rows[figure]["ratio"], rows[figure]["verdict"]) == (ratio, verdict)


# --- what cannot run: exit 2, values.csv

@pytest.mark.parametrize("case,message", [
    ("values_no_r_unit.csv", r"no row r_unit_ohm"),
    ("values_c_group_no_tt.csv", r"row c_group_ff has no value at corner tt \(it has ss_cold, ff_hot\)"),
    ("values_garbled_fields.csv", r"values_garbled_fields\.csv:17: 4 fields, not 5"),
    ("values_garbled_value.csv", r"values_garbled_value\.csv:20: value '832\.8fF' is not a number"),
    ("values_header.csv", r"values_header\.csv:1: header is"),
    ("values_schematic.csv", r"row r_unit_ohm at tt is from the schematic netlist, not layout"),
    ("values_row_twice.csv", r"values_row_twice\.csv:23: row r_unit_ohm at tt is given twice"),
    ("values_missing.csv", r"values_missing\.csv is missing"),
])
def test_values_cannot_run(case, message):
    cannot_run(run(CASES / case), message)


@pytest.mark.parametrize("text", ["", HEADER + "\nr_unit_ohm,tt,nan,ohm,layout\n", "\x00\x01garbage\n"],
                         ids=["empty", "nan", "binary"])
def test_values_garbled_cannot_run(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    proc = run(path)
    assert proc.returncode == 2 and proc.stdout == "", proc.stdout + proc.stderr
    assert proc.stderr.startswith("hand_rc: cannot run: ") and proc.stderr.rstrip().endswith(": FAIL")


def test_usage_error():
    proc = subprocess.run([sys.executable, str(TOOL)], capture_output=True, text=True, timeout=60)
    assert proc.returncode == 2 and proc.stdout == ""


# --- what cannot run: exit 2, decks

def write_decks(tmp_path, pdk_root=PDK_ROOT, edit=None, bench="resarray"):
    """A copy of signoff_run/ in tmp_path whose decks load from pdk_root; edit = (old, new)
    applied to BENCH/tt/run.sp, new None to drop that deck."""
    decks = tmp_path / "run"
    shutil.copytree(RUN, decks)
    for b in ("resarray", "caparray"):
        deck = decks / b / "tt" / "run.sp"
        text = deck.read_text().replace(RUN_PDK_ROOT + "/", str(pdk_root) + "/")
        if edit and b == bench:
            if edit[1] is None:
                deck.unlink()
                continue
            assert edit[0] in text
            text = text.replace(edit[0], edit[1])
        deck.write_text(text)
    return decks


REF = "/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po_0p35.model.spice"


@pytest.mark.parametrize("bench,edit,message", [
    ("resarray", ("", None), r"deck resarray/tt/run\.sp is missing"),
    ("caparray", ("", None), r"deck caparray/tt/run\.sp is missing"),
    ("resarray", ("/sky130A/libs.tech/combined/continuous/models_resistors.spice", REF),
     r"resarray/tt/run\.sp:14: \.include \S+res_high_po_0p35\.model\.spice lies outside \S+/libs\.tech/combined/"),
    ("caparray", ("/sky130A/libs.tech/combined/rescap/", "/sky130A/libs.tech/ngspice/r+c/"),
     r"caparray/tt/run\.sp:18: \.include \S+libs\.tech/ngspice/r\+c/res_typical__cap_typical\.spice lies outside"),
    ("resarray", (".temp 27\n", ""), r"resarray/tt/run\.sp has 0 \.temp lines"),
    ("resarray", (".param MC_MM_SWITCH=0\n", ".param MC_MM_SWITCH=1\n"), r"mc_mm_switch is 1 in resarray/tt/run\.sp"),
    ("caparray", (".param MC_PR_SWITCH=0\n", ".param MC_PR_SWITCH=1\n"), r"mc_pr_switch is 1 in caparray/tt/run\.sp"),
    ("caparray", (".param corner_factor=1\n", ""), r"caparray/tt/run\.sp has no \.param corner_factor"),
    ("resarray", ("continuous/models_resistors.spice", "continuous/models_resistor.spice"),
     r"kit file \S+continuous/models_resistor\.spice is missing"),
], ids=["res_deck_missing", "cap_deck_missing", "libs_ref_model", "libs_tech_ngspice_corner", "no_temp",
        "mismatch_on", "process_mc_on", "no_corner_factor", "kit_file_missing"])
def test_decks_cannot_run(tmp_path, bench, edit, message):
    decks = write_decks(tmp_path, edit=edit, bench=bench)
    cannot_run(run(RUN / "values.csv", decks=decks), message)


def test_decks_from_another_kit_cannot_run(tmp_path):
    decks = write_decks(tmp_path, pdk_root="/elsewhere/pdk")
    cannot_run(run(RUN / "values.csv", decks=decks), r"\.include /elsewhere/pdk/sky130A/\S+ lies outside")


# --- what cannot run: exit 2, kit

def fake_kit(tmp_path, changes):
    """A PDK root whose sky130A links to the real kit's files, but for `changes`:
    path under sky130A -> new text, or None for a missing file."""
    root = tmp_path / "pdk"
    for rel, text in changes.items():
        real, fake = PDK_ROOT, root
        parts = ("sky130A", *pathlib.PurePosixPath(rel).parts)
        for part in parts:
            if fake.is_symlink():
                fake.unlink()
            if not fake.is_dir():
                fake.mkdir(parents=True)
                for entry in real.iterdir():
                    (fake / entry.name).symlink_to(entry)
            real, fake = real / part, fake / part
        fake.unlink()
        if text is not None:
            fake.write_text(text)
    return root


C = "libs.tech/combined/"
RES = C + "continuous/models_resistors.spice"
CAP = C + "continuous/models_capacitors.spice"
RES_NOM = C + "continuous/parameters_res_nom.spice"
CAP_NOM = C + "continuous/parameters_cap_nom.spice"
WRAP = C + "rescap/sky130_fd_pr__model__res.model.spice"
PM3 = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"
MIM_SUBCKT = """.subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1  mult=1
+ w=1 l=1
+ 
.param  wc = {w+sw_cap_mim_dw*1e6}
+ lc = {l+sw_cap_mim_dw*1e6}
+ carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}

c1 c0  c1 c = {carea}


.ends sky130_fd_pr__cap_mim_m3_1
"""


def kit_text(rel, old, new):
    text = (PDK_ROOT / "sky130A" / rel).read_text()
    assert old in text, (rel, old)
    return text.replace(old, new, 1)


@pytest.mark.parametrize("changes,message", [
    ({RES: None}, r"kit file \S+continuous/models_resistors\.spice is missing"),
    ({CAP: None}, r"kit file \S+continuous/models_capacitors\.spice is missing"),
    ({RES_NOM: None}, r"kit file \S+continuous/parameters_res_nom\.spice is missing"),
    ({CAP_NOM: (".param sw_cap_mim_ca = ", ".param sw_cap_mim_ca = ")}, None),
    ({CAP_NOM: (".param sw_cap_mim_ca = ", "* ")}, r"no \.param sw_cap_mim_ca in the files that caparray/tt/run\.sp loads"),
    ({RES_NOM: (".param sw_poly_head_res = {1.0+corner_factor*0.0}", ".param sw_poly_head_res = {1.0+corner_factor*x}")},
     r"sw_poly_head_res \(\S+parameters_res_nom\.spice:19\) is .*, not a number"),
    ({RES_NOM: (".param sw_rcvia = ", ".param sw_polycd = 1e-9\n.param sw_rcvia = ")},
     r"sw_polycd is given with 2 values"),
    ({CAP_NOM: (".param sw_cap_mim_dw = ", "* "), PM3: ("", ".param sw_cap_mim_dw = 1.5e-07\n")},
     r"sw_cap_mim_dw comes from libs\.ref/\S+pm3\.spice:1, not from a file of libs\.tech/combined/"),
    ({RES: ("+ weff = {w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}", "+ weff = {w+rbody_dw+2*sw_polycd}")},
     r"weff = \{w\+rbody_dw\+2\*sw_polycd\} .* the model differs"),
    ({RES: ("rhead r0 rb rhead_model w = {weff+0.1558} l = 1\n", "")},
     r"the elements of sky130_fd_pr__res_high_po are rbody, xc0, xc1, not rbody, rhead, xc0, xc1"),
    ({RES: ("rhead r0 rb rhead_model w = {weff+0.1558} l = 1", "rhead r0 rb rhead_model w = {weff+0.1558} l = 2")},
     r"l = 2 in element rhead of sky130_fd_pr__res_high_po, not 1"),
    ({RES: ("tc2 = {tc2sky130_fd_pr__res_generic_pobody} tnom = 30", "tc2 = {tc2sky130_fd_pr__res_generic_pobody}")},
     r"\.model rbody_model is not `r` with rsh, tc1, tc2, tnom"),
    ({RES: ("+ rsh = {rhead_ps*sw_poly_head_res*(1+", "+ tc1 = -4.3e-4 rsh = {rhead_ps*sw_poly_head_res*(1+")},
     r"\.model rhead_model is not `r` with rsh"),
    ({CAP: ("+ carea = {sw_cap_mim_ca*wc*lc*", "+ carea = {2*sw_cap_mim_ca*wc*lc*")},
     r"carea = \{2\*sw_cap_mim_ca.* the model differs"),
    ({CAP: ("c1 c0  c1 c = {carea}", "c1 c0  c1 c = {carea}\nc2 c0  c1 c = {carea*0.02}")},
     r"the elements of sky130_fd_pr__cap_mim_m3_1 are c1, c2, not c1"),
    ({WRAP: ("sky130_fd_pr__res_high_po l=l w=0.35 mult=mult", "sky130_fd_pr__res_high_po l=l w=0.35u0 mult=mult")},
     r"w of x0 \(\S+sky130_fd_pr__model__res\.model\.spice:41\) is '0\.35u0', not a number"),
    ({RES: (".ends sky130_fd_pr__res_iso_pw", ".ends sky130_fd_pr__res_iso_pw\n" + MIM_SUBCKT)},
     r"subcircuit sky130_fd_pr__cap_mim_m3_1 is defined 2 times"),
    ({WRAP: (".subckt sky130_fd_pr__res_high_po_0p35 ", ".subckt sky130_fd_pr__res_high_po_0p36 ")},
     r"subcircuit sky130_fd_pr__res_high_po_0p35 is defined 0 times"),
], ids=["res_models_missing", "cap_models_missing", "res_parameters_missing", "no_change_runs", "mim_ca_missing",
        "head_factor_not_a_number", "polycd_twice", "value_from_libs_ref", "weff_formula_differs", "head_removed",
        "head_element_differs", "body_tnom_removed", "head_tc_added", "carea_formula_differs", "mim_element_added",
        "wrapper_w_not_a_number", "mim_defined_twice", "wrapper_missing"])
def test_kit_cannot_run(tmp_path, changes, message):
    root = fake_kit(tmp_path, {rel: None if edit is None else kit_text(rel, *edit) for rel, edit in changes.items()})
    proc = run(RUN / "values.csv", decks=write_decks(tmp_path, pdk_root=root), pdk_root=root)
    if message is None:  # the fake kit itself runs
        rows = table(proc)
        assert (rows["r_unit_ohm"]["ratio"], rows["c_group_ff"]["ratio"]) == ("1.0000", "1.0105")
    else:
        cannot_run(proc, message)
