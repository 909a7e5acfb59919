#!/usr/bin/env python3
"""Two sign-off figures at corner tt against a hand calculation from the kit's model values
(doc/hand_rc.md): python3 tools/hand_rc.py VALUES.csv [--pdk-root DIR]

VALUES.csv is the sign-off's spec/values.csv; DIR holds sky130A (default $PDK_ROOT, else
/opt/pdk). Exit 0 PASS: simulated / hand within 0.9 to 1.1, bounds included, for both figures;
1 FAIL: a ratio outside; 2 FAIL, cannot run: a missing or garbled input (values.csv, a row at
tt, a number, a kit file, subcircuit or value).
"""

import argparse
import csv
import math
import os
import re
import sys

LO, HI = 0.9, 1.1
CORNER, TEMP_C, CORNER_FACTOR = "tt", 27.0, 1.0  # the specification's corner tt; its decks' corner_factor
RES_L_UM = 0.51              # one res_high_po_0p35 unit of the reference resistor array
MIM_UM, MIM_UNITS = 10.0, 4  # group C of the reference capacitor array: 4 units of 10 x 10 um
HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURES = {"r_unit_ohm": "ohm", "c_group_ff": "fF"}
RES, CAP = "continuous/models_resistors.spice", "continuous/parameters_cap_nom.spice"
PARAM_RES = "continuous/parameters_res_nom.spice"
# name in the kit: (file under libs.tech/combined, subcircuit that holds it or None, unit)
KIT = {
    "sw_sky130_fd_pr__res_high_po_rs": (PARAM_RES, None, "ohm/sq"),
    "sw_poly_head_res": (PARAM_RES, None, ""),
    "sw_polycd": ("continuous/parameters_fet_tt.spice", None, "m"),
    "tc1sky130_fd_pr__res_generic_pobody": (RES, None, "1/C"),
    "tc2sky130_fd_pr__res_generic_pobody": (RES, None, "1/C^2"),
    "rhead_ps": (RES, "sky130_fd_pr__res_high_po", "ohm/sq"),
    "tnom": (RES, "sky130_fd_pr__res_high_po", "C"),
    "w": ("rescap/sky130_fd_pr__model__res.model.spice", "sky130_fd_pr__res_high_po_0p35", "um"),
    "sw_cap_mim_ca": (CAP, None, "F/um^2"),
    "sw_cap_mim_dw": (CAP, None, "m"),
}


class CannotRun(Exception):
    pass


def kit_value(combined, name, rel, subckt):
    """(number, 'file:line') of `name = VALUE` in a kit file; VALUE a number or {A+corner_factor*B}."""
    try:
        with open(os.path.join(combined, rel), encoding="utf-8") as f:
            text = re.sub(r"(?m)^[ \t]*\*.*$", "", f.read())  # comment lines out, line count kept
    except (OSError, UnicodeDecodeError) as e:
        raise CannotRun(f"kit file {os.path.join(combined, rel)}: {e}") from None
    start, end = 0, len(text)
    if subckt:
        heads = [m.end() for m in re.finditer(rf"(?mi)^\.subckt\s+{subckt}\s", text)]
        if len(heads) != 1:
            raise CannotRun(f"{rel}: subcircuit {subckt} is defined {len(heads)} times, not once")
        ends = re.compile(r"(?mi)^\.ends\b").search(text, heads[0])
        start, end = heads[0], ends.start() if ends else len(text)
    hits = list(re.compile(rf"(?i)\b{name}\s*=\s*(\{{[^}}]*\}}|[^\s{{}}]+)").finditer(text, start, end))
    if len(hits) != 1:
        raise CannotRun(f"{rel}{' ' + subckt if subckt else ''}: {name} is given {len(hits)} times, not once")
    value, line = hits[0][1], text.count("\n", 0, hits[0].start()) + 1
    form = re.fullmatch(r"\{\s*([^+\s]+)\s*\+\s*corner_factor\s*\*\s*([^}\s]+)\s*\}", value)
    try:
        number = float(form[1]) + CORNER_FACTOR * float(form[2]) if form else float(value)
    except ValueError:
        raise CannotRun(f"{rel}:{line}: {name} = {value} is not a number") from None
    return number, f"{rel}:{line}"


def read_figures(path):
    """{row: (value, unit)} of the rows of FIGURES at corner tt of the sign-off's values.csv."""
    try:
        with open(path, newline="", encoding="utf-8") as f:
            lines = list(csv.reader(f))
    except (OSError, UnicodeDecodeError, csv.Error) as e:
        raise CannotRun(f"{path}: {e}") from None
    if not lines or lines[0] != HEADER:
        raise CannotRun(f"{path}:1: the header is not {','.join(HEADER)}")
    out = {}
    for row, unit in FIGURES.items():
        hits = [(n, r) for n, r in enumerate(lines[1:], 2) if r[:2] == [row, CORNER]]
        if len(hits) != 1:
            raise CannotRun(f"{path}: row {row} at {CORNER} is given {len(hits)} times, not once")
        n, r = hits[0]
        if r[3:] != [unit, "layout"]:
            raise CannotRun(f"{path}:{n}: {','.join(r)}: not unit {unit}, netlist layout")
        try:
            out[row] = (float(r[2]), unit)
        except ValueError:
            out[row] = (math.nan, unit)
        if not math.isfinite(out[row][0]):
            raise CannotRun(f"{path}:{n}: value {r[2]!r} is not a finite number")
    return out


def hand(k):
    """The hand terms of doc/hand_rc.md: [(name, value, unit)], ending with the two figures."""
    w, polycd, dt = k["w"], k["sw_polycd"], TEMP_C - k["tnom"]
    weff = w + (-0.001 + polycd * 2e6) - 0.0672 * max(0.69 - w, 0) + 2 * polycd
    leff = RES_L_UM + 0.247
    head = k["rhead_ps"] * k["sw_poly_head_res"] * 1 / (weff + 0.1558)
    ftemp = 1 + k["tc1sky130_fd_pr__res_generic_pobody"] * dt + k["tc2sky130_fd_pr__res_generic_pobody"] * dt ** 2
    body = k["sw_sky130_fd_pr__res_high_po_rs"] * leff / weff * ftemp
    wc = MIM_UM + k["sw_cap_mim_dw"] * 1e6
    unit_ff = k["sw_cap_mim_ca"] * wc * wc * 1e15
    return [("weff", weff, "um"), ("leff", leff, "um"), ("head", head, "ohm"), ("ftemp", ftemp, ""),
            ("body", body, "ohm"), ("wc = lc", wc, "um"), ("one unit", unit_ff, "fF"),
            ("r_unit_ohm", head + body, "ohm"), ("c_group_ff", MIM_UNITS * unit_ff, "fF")]


def main(argv=None):
    ap = argparse.ArgumentParser(description="Two sign-off figures at tt against a hand calculation.")
    ap.add_argument("values", help="the sign-off's spec/values.csv")
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT") or "/opt/pdk")
    try:
        a = ap.parse_args(argv)
    except SystemExit as e:
        return 2 if e.code else 0
    combined = os.path.join(a.pdk_root, "sky130A", "libs.tech", "combined")
    try:
        sim = read_figures(a.values)
        kit = {name: kit_value(combined, name, rel, subckt) for name, (rel, subckt, unit) in KIT.items()}
        terms = hand({name: number for name, (number, place) in kit.items()})
        figures = {name: value for name, value, unit in terms[-2:]}
        if not all(v > 0 for v in figures.values()):
            raise CannotRun(f"a hand figure is not positive: {figures}")
    except (CannotRun, ZeroDivisionError) as e:
        print(f"hand_rc: cannot run: {e}: FAIL", file=sys.stderr)
        return 2
    print(f"hand_rc: kit {combined}, corner {CORNER}, {TEMP_C:g} C, corner_factor {CORNER_FACTOR:g}")
    for name, (number, place) in kit.items():
        print(f"kit: {name} = {number:.10g}{' ' + KIT[name][2] if KIT[name][2] else ''} ({place})")
    for name, value, unit in terms:
        print(f"hand: {name} = {value:.6f}{' ' + unit if unit else ''}")
    print("| figure | simulated | hand | ratio | bounds | verdict |\n|---|---|---|---|---|---|")
    failed = 0
    for row, (value, unit) in sim.items():
        ratio = value / figures[row]
        failed += not LO <= ratio <= HI
        print(f"| {row} | {value:.6f} {unit} | {figures[row]:.6f} {unit} | {ratio:.6f} | {LO:g} to {HI:g} | "
              f"{'PASS' if LO <= ratio <= HI else 'FAIL'} |")
    print(f"hand_rc: 2 figures at {CORNER}, {failed} failed: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
