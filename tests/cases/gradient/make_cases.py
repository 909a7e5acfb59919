#!/usr/bin/env python3
"""Writes the gradient-model test cases of tests/py/test_gradient.py into this folder:
python3 tests/cases/gradient/make_cases.py

Extractions (*.ext) are flat cells in the form of Magic 8.3's extraction of the sky130A
trimdac (tools/extract_flat.tcl): `scale 1000 1 500000` (0.005 um a unit), MOS records of
class msubckt with l= w= in units, a substrate net, then gate and diffusion triples. Each
DAC has units of nfet_g5v0d10v5 W 5 L 7 (l=1400 w=1000) with their gates on ibias, one
reference unit (a diffusion on ibias), the bits' units on drains d0, d1, ..., and for bit k
one PMOS switch from dk to iout_p with its gate on bk; port lines name iout_p, iout_n, b0,
b1, ibias, vdd and vss. A unit's channel centre is its record's lower-left corner plus
(3.5, 2.5) um.

| case | what |
|---|---|
| row2.ext | 2 bits in one row: reference, b0, b1, b1 at x = 0, 10, 20, 30 um (centres 3.5 .. 33.5 um), y = 0 |
| column2.ext | row2 turned by 90 degrees: the same units at y = 0, 10, 20, 30 um, x = 0 |
| row2_wide.ext | row2 with every x times 1.002 (a 0.2 % wider row: 0.2 % more DNL) |
| cc2.ext | 2 bits point-symmetric: b1 at (0, 0) and (20, 20) um, b0 and the reference at (10, 10) and (10, 0) um |
| no_branch.ext | row2 and one more unit whose drain dx reaches no switch |
| two_branches.ext | row2 with the drain of bit 0 also on the switch of b1 |
| two_sizes.ext | row2 with the reference at W 5 L 6 |
| not_binary.ext | row2 with bit 1 of one unit |
| missing_bit.ext | row2 without bit 1 |
| no_reference.ext | row2 without the reference unit |
| garbled.ext | row2 with a device record cut short |
| hierarchical.ext | row2 with a `use` line (a subcell) |
| empty.ext | no text |
| limits.toml | two corners, tt and cold |
| limits_none.toml | no [[corner]] |
| runs/tt/run.log, runs/cold/run.log | the unit bench's log lines: gm_id 20 and 25 /V |
| runs_bad/{missing_value,two_values,garbled}/run.log | no gm_id line, two, a value that is no number |
| row2.spice | row2 as an extracted netlist (.subckt row2 with X lines) |
| row2_resistor.spice | row2.spice with a resistor line in the subcircuit |
| row2_merged.spice | row2.spice with bit 1 as one line of m=2 |
"""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
UM = 200  # units per um (0.005 um a unit)

BARE = """timestamp 0
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
"""
HEAD = BARE + """port "iout_p" 1 0 9000 80 9080 m3
port "iout_n" 2 0 9200 80 9280 m3
port "b0" 3 0 9400 80 9480 m3
port "b1" 4 0 9600 80 9680 m3
port "ibias" 5 0 9800 80 9880 m3
port "vdd" 6 0 10000 80 10080 m3
port "vss" 7 0 10200 80 10280 m3
"""


def unit(x_um, y_um, drain, gate="ibias", l_units=1400):
    x, y = round(x_um * UM), round(y_um * UM)
    return (f'device msubckt sky130_fd_pr__nfet_g5v0d10v5 {x} {y} {x + 1} {y + 1} '
            f'l={l_units} w=1000 "vss" "{gate}" 2800 0 "{drain}" 1000 37000,1074 '
            f'"vss" 1000 37000,1074\n')


def switch(x_um, drain, gate, out="iout_p"):
    x = round(x_um * UM)
    return (f'device msubckt sky130_fd_pr__pfet_g5v0d10v5 {x} 4000 {x + 1} 4001 l=100 w=200 '
            f'"vdd" "{gate}" 200 0 "{drain}" 200 3700,374 "{out}" 200 3700,374\n')


def dac(units, switches=((50, "d0", "b0"), (60, "d1", "b1")), extra=""):
    return HEAD + "".join(unit(*u) for u in units) + "".join(switch(*s) for s in switches) + extra


ROW2 = [(0, 0, "ibias"), (10, 0, "d0"), (20, 0, "d1"), (30, 0, "d1")]


def main():
    cases = {
        "row2.ext": dac(ROW2),
        "column2.ext": dac([(0, y, d) for (y, _, d) in ROW2]),
        "row2_wide.ext": dac([(x * 1.002, y, d) for (x, y, d) in ROW2]),
        "cc2.ext": dac([(0, 0, "d1"), (20, 20, "d1"), (10, 10, "d0"), (10, 0, "ibias")]),
        "no_branch.ext": dac(ROW2 + [(40, 0, "dx")]),
        "two_branches.ext": dac(ROW2, switches=((50, "d0", "b0"), (60, "d1", "b1"),
                                                (70, "d0", "b1"))),
        "two_sizes.ext": HEAD + unit(0, 0, "ibias", l_units=1200)
        + "".join(unit(*u) for u in ROW2[1:]) + switch(50, "d0", "b0") + switch(60, "d1", "b1"),
        "not_binary.ext": dac(ROW2[:3]),
        "missing_bit.ext": dac(ROW2[:2]),
        "no_reference.ext": dac(ROW2[1:]),
        "garbled.ext": dac(ROW2, extra='device msubckt sky130_fd_pr__nfet_g5v0d10v5 0 0\n'),
        "hierarchical.ext": dac(ROW2, extra="use trimdac_units trimdac_units_0 1 0 0 0 1 0\n"),
        "empty.ext": "",
        "limits.toml": '[[corner]]\nname = "tt"\n\n[[corner]]\nname = "cold"\n',
        "limits_none.toml": 'kind = "analog"\n',
        "runs/tt/run.log": "Circuit: * unit\ngm_id = 2.0000000000e+01\nvg = 6.5e-01\n",
        "runs/cold/run.log": "Circuit: * unit\ngm_id = 2.5000000000e+01\nvg = 7.8e-01\n",
        "runs_bad/missing_value/tt/run.log": "Circuit: * unit\nvg = 6.5e-01\n",
        "runs_bad/two_values/tt/run.log": "gm_id = 2.0e+01\ngm_id = 2.1e+01\n",
        "runs_bad/garbled/tt/run.log": "gm_id = 2.0e+0x1\n",
    }
    spice = ("* row2, extracted by Magic (written by tests/cases/gradient/make_cases.py)\n"
             ".subckt row2 iout_p iout_n b0 b1 ibias vdd vss\n"
             "X0 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.925 pd=5.37 as=0.925 ps=5.37 w=5 l=7\n"
             "X1 d0 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.925 pd=5.37 as=0.925 ps=5.37 w=5 l=7\n"
             "X2 vss ibias d1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.925 pd=5.37 as=0.925 ps=5.37 w=5 l=7\n"
             "X3 d1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5\n+ ad=0.925 pd=5.37 as=0.925 ps=5.37 w=5 l=7\n"
             "X4 d0 b0 iout_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5\n"
             "X5 d1 b1 iout_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5\n"
             "C0 d0 vss 1.2f\n"
             ".ends\n")
    cases["row2.spice"] = spice
    cases["row2_resistor.spice"] = spice.replace("C0 d0 vss 1.2f\n", "R0 d0 d0x 10\n")
    cases["row2_merged.spice"] = spice.replace(
        "X2 vss ibias d1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.925 pd=5.37 as=0.925 ps=5.37 w=5 l=7\n"
        "X3 d1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5\n+ ad=0.925 pd=5.37 as=0.925 ps=5.37 w=5 l=7\n",
        "X2 vss ibias d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=7 m=2\n")
    for name, text in cases.items():
        path = HERE / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


if __name__ == "__main__":
    main()
