#!/usr/bin/env python3
"""Writes the probe cases of tests/py/test_gradient_probe.py into this folder:
python3 tests/cases/gradient_probe/make_cases.py

The form is that of tests/cases/gradient/make_cases.py: flat cells as Magic 8.3 extracts the
sky130A trimdac (`scale 1000 1 500000`, 0.005 um a unit), units of nfet_g5v0d10v5 W 5 L 7
(l=1400 w=1000) with their gates on ibias, one reference unit, the bits' units on drains
d0, d1, and for bit k one PMOS switch from dk to iout_p; port lines name iout_p, iout_n, b0,
b1, ibias, vdd and vss (all but b1 in port_b1_missing.ext). Row2: reference, b0, b1, b1 at
x = 0, 10, 20, 30 um, y = 0. The unit runs and limits are those of tests/cases/gradient/.

| case | what | expected of tools/gradient.py |
|---|---|---|
| row2_inv.ext | row2; switch k gated by net gk, an NMOS from gk to vss gated by bk (the inverter's pull-down) | runs: b0 1 unit, b1 2 units |
| drain_on_switch_gate.ext | row2_inv with the b0 unit's drain on g0 (the switch's gate net), d0 on the switch only | cannot run: the b0 unit reaches no output through a switch |
| switch_open.ext | row2 with the b1 switch's far diffusion on nc1 instead of iout_p | cannot run: bit 1 reaches no output |
| ibias_pulldown.ext | row2 and an NMOS from ibias to vss gated by b1 (a bias pull-down) | runs: b0 1 unit, b1 2 units (the trace never steps through the gate net) |
| port_b1_missing.ext | row2 with port lines for iout_p, b0, ibias, vdd, vss; b1 is a net name and no port | cannot run: b1 is no port |
| b01.ext | row2 with the b1 switch gated by net b01 | cannot run: no net b1 (b01 is not b1) |
| three_diffusions.ext | row2 with the b0 unit's record given a third diffusion triple on d1 (the drain of b1) | cannot run: a unit's diffusion on two bits' drains |
| cc2_l6.ext | cc2 of tests/cases/gradient with every unit at L 6 (l=1200), the side by side row2 at L 7 | cannot run: the two placements' units differ in size |
| row2_mult_garbled.spice | row2.spice of tests/cases/gradient with m=abc on X1 | cannot run (CannotRun), no traceback |
| fake_ngspice/ngspice | a stand-in for ngspice (no simulator runs): prints the error of an `alter` on a vector that does not exist, writes codes_drawn.txt and codes_shifted.txt of one straight 4-code sweep (0, 1, 2, 3 nA), exits 0 | sim cannot run: the shifts were not applied |
"""

import importlib.util
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
# the record writers of tests/cases/gradient/make_cases.py
_spec = importlib.util.spec_from_file_location("gradient_cases", HERE.parent / "gradient" / "make_cases.py")
base = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(base)
UM, unit, switch = base.UM, base.unit, base.switch

PORTS_NO_B1 = """port "iout_p" 1 30090 7566 30170 7646 m3
port "iout_n" 2 30250 8554 30330 8634 m3
port "b0" 3 31924 7442 32004 7522 m3
port "ibias" 9 27428 15638 27508 15718 m3
port "vdd" 10 29930 28552 30010 28632 m3
port "vss" 11 27268 28392 27348 28472 m3
"""


PORTS = PORTS_NO_B1 + 'port "b1" 4 31924 11168 32004 11248 m3\n'
BARE = base.BARE
HEAD = BARE + PORTS


def pulldown(x_um, drain, gate):
    x = round(x_um * UM)
    return (f'device msubckt sky130_fd_pr__nfet_g5v0d10v5 {x} 8000 {x + 1} 8001 l=100 w=100 '
            f'"vss" "{gate}" 200 0 "{drain}" 100 3700,374 "vss" 100 3700,374\n')


FAKE_NGSPICE = """#!/usr/bin/env python3
# A stand-in for ngspice -b DECK (tests/cases/gradient_probe/make_cases.py): both sweeps
# alike, as when every `alter` of the deck failed; exit 0 as ngspice's batch mode does.
import pathlib
print("Error: no such vector @m.xdut.x0.msky130_fd_pr__nfet_g5v0d10v5[delvto]")
print("Error: alter: no such device or parameter")
sweep = "".join(f" {k:.6e}  {k * 1e-9:.6e}\\n" for k in range(4))
for name in ("codes_drawn.txt", "codes_shifted.txt"):
    pathlib.Path(name).write_text(sweep)
"""


ROW2 = [(0, 0, "ibias"), (10, 0, "d0"), (20, 0, "d1"), (30, 0, "d1")]
CC2 = [(0, 0, "d1"), (20, 20, "d1"), (10, 10, "d0"), (10, 0, "ibias")]
SWITCHES = [(50, "d0", "b0"), (60, "d1", "b1")]


def dac(units=ROW2, switches=SWITCHES, extra="", head=HEAD):
    return head + "".join(unit(*u) for u in units) + "".join(switch(*s) for s in switches) + extra


def inv_dac(units):
    return dac(units, switches=[(50, "d0", "g0"), (60, "d1", "g1")],
               extra=pulldown(70, "g0", "b0") + pulldown(80, "g1", "b1"))


def main():
    cases = {
        "row2_inv.ext": inv_dac(ROW2),
        "drain_on_switch_gate.ext": inv_dac([(0, 0, "ibias"), (10, 0, "g0"), (20, 0, "d1"),
                                             (30, 0, "d1")]),
        "switch_open.ext": dac(switches=[(50, "d0", "b0"), (60, "d1", "b1", "nc1")]),
        "ibias_pulldown.ext": dac(extra=pulldown(70, "ibias", "b1")),
        "port_b1_missing.ext": dac(head=BARE + PORTS_NO_B1),
        "b01.ext": dac(switches=[(50, "d0", "b0"), (60, "d1", "b01")]),
        "three_diffusions.ext": dac().replace(
            unit(10, 0, "d0"), unit(10, 0, "d0").rstrip("\n") + ' "d1" 1000 37000,1074\n'),
        "cc2_l6.ext": HEAD + "".join(unit(x, y, d, l_units=1200) for x, y, d in CC2)
        + "".join(switch(*s) for s in SWITCHES),
    }
    spice = (HERE.parent / "gradient" / "row2.spice").read_text()
    cases["row2_mult_garbled.spice"] = spice.replace(
        "X1 d0 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.925",
        "X1 d0 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 m=abc ad=0.925")
    assert "m=abc" in cases["row2_mult_garbled.spice"]
    cases["fake_ngspice/ngspice"] = FAKE_NGSPICE
    for name, text in cases.items():
        path = HERE / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    (HERE / "fake_ngspice" / "ngspice").chmod(0o755)


if __name__ == "__main__":
    main()
