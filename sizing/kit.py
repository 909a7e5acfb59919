"""The kit as the sizing reads it: the corners of the locked limits, the deck header that the
sign-off writes for a corner, and the mismatch terms of the model text.

Every reader raises CannotRun on a missing or garbled input; the script turns it into exit 2.
"""

import os
import re
import tomllib

COMBINED = "sky130A/libs.tech/combined"
GLOBAL = "continuous/models_global.spice"
FET = "continuous/models_fet.spice"
RES = "continuous/models_resistors.spice"

# process -> (fet parameters, resistor/capacitor corner file name); res/cap keys of a corner
RESCAP_FILE = {"nom": "typical", "high": "high", "low": "low"}

# mismatch terms of the model text: name in models_global.spice -> (the device, the form
# in which the device's model uses it; the form must be found, or the model is not the one
# the sizing's Pelgrom terms assume)
MISMATCH = {
    "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5": (
        FET, r"sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)"),
    "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5": (
        FET, r"sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)"),
    "sw_mm_sky130_fd_pr__res_high_po": (
        RES, r"sw_sky130_fd_pr__res_high_po_rs\*\(1\+sw_mm_sky130_fd_pr__res_high_po\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(w\*l\*mult\)\)"),
    "sw_mm_sky130_fd_pr__res_generic_po_head": (
        RES, r"rhead_ps\*sw_poly_head_res\*\(1\+sw_mm_sky130_fd_pr__res_generic_po_head\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(w\*mult\)\)"),
}


class CannotRun(Exception):
    """A missing or garbled input: the script stops with exit 2."""


def read_text(path):
    try:
        with open(path, encoding="utf-8") as f:
            return f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise CannotRun(f"{path}: {e}") from None


def corners(limits_path):
    """The [[corner]] tables of the limits file, in its order: dicts with name, process,
    vdd, temp, res, cap (res and cap 'nom' where the corner gives none)."""
    try:
        with open(limits_path, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CannotRun(f"{limits_path}: {e}") from None
    out = []
    for c in data.get("corner", []):
        try:
            row = {"name": str(c["name"]), "process": str(c["process"]), "vdd": float(c["vdd"]),
                   "temp": float(c["temp"]), "res": str(c.get("res", "nom")), "cap": str(c.get("cap", "nom"))}
        except (KeyError, TypeError, ValueError) as e:
            raise CannotRun(f"{limits_path}: a [[corner]] lacks or garbles {e}") from None
        if row["process"] not in ("tt", "ss", "ff", "sf", "fs") or row["res"] not in RESCAP_FILE \
                or row["cap"] not in RESCAP_FILE:
            raise CannotRun(f"{limits_path}: corner {row['name']}: process {row['process']}, "
                            f"res {row['res']}, cap {row['cap']} is not a sky130 corner")
        out.append(row)
    if not out:
        raise CannotRun(f"{limits_path}: no [[corner]]")
    return out


def header(corner, pdk_root, seed=None):
    """The model part of a deck for CORNER, with the includes in the order the sign-off writes
    them; the temperature and {vdd} of the corner. Every file must exist."""
    base = os.path.join(pdk_root, COMBINED)
    p, r, c = corner["process"], corner["res"], corner["cap"]
    files = [f"continuous/parameters_fet_{p}.spice", f"continuous/parameters_res_{r}.spice",
             f"continuous/parameters_cap_{c}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{p}.spice", f"corners/{p}/specialized_cells.spice",
             f"rescap/res_{RESCAP_FILE[r]}__cap_{RESCAP_FILE[c]}.spice",
             f"rescap/res_{RESCAP_FILE[r]}__cap_{RESCAP_FILE[c]}__lin.spice"]
    for rel in files:
        if not os.path.isfile(os.path.join(base, rel)):
            raise CannotRun(f"kit file {os.path.join(base, rel)} is missing")
    lines = [f"* corner {corner['name']}: {p}, {corner['vdd']} V, {corner['temp']} C, res {r}, cap {c}",
             f".param MC_MM_SWITCH={1 if seed else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {os.path.join(base, rel)}" for rel in files]
    lines += [f".option seed={seed or 1}", f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n"


def mismatch_terms(pdk_root):
    """{name: (value, 'file:line')} of the mismatch terms that the Pelgrom and resistor
    budgets use, each read from models_global.spice and found in the form its device uses."""
    base = os.path.join(pdk_root, COMBINED)
    glob = read_text(os.path.join(base, GLOBAL))
    out = {}
    for name, (rel, form) in MISMATCH.items():
        hits = [m for m in re.finditer(rf"(?m)^\+\s*{name}\s*=\s*(\S+)", glob)]
        if len(hits) != 1:
            raise CannotRun(f"{GLOBAL}: {name} is given {len(hits)} times, not once")
        try:
            value = float(hits[0][1])
        except ValueError:
            raise CannotRun(f"{GLOBAL}: {name} = {hits[0][1]} is not a number") from None
        if not value > 0:
            raise CannotRun(f"{GLOBAL}: {name} = {value} is not positive")
        text = re.sub(r"\s+", "", read_text(os.path.join(base, rel)))
        if not re.search(form, text):
            raise CannotRun(f"{rel}: {name} is not used in the form the sizing assumes ({form})")
        out[name] = (value, f"{GLOBAL}:{glob.count(chr(10), 0, hits[0].start()) + 1}")
    return out


def oxide(pdk_root):
    """{'nfet': toxe, 'pfet': toxe} in m: the gate oxide of the first bin of each device's
    model (nhv_model.1, phv_model.1) in models_fet.spice."""
    text = read_text(os.path.join(pdk_root, COMBINED, FET))
    out = {}
    for kind, model in (("nfet", "nhv_model.1"), ("pfet", "phv_model.1")):
        m = re.search(rf"(?m)^\.model\s+{re.escape(model)}\s+[np]mos\b", text)
        t = re.compile(r"\btoxe\s*=\s*([0-9.eE+-]+)").search(text, m.end()) if m else None
        try:
            out[kind] = float(t[1])
        except (TypeError, ValueError):
            raise CannotRun(f"{FET}: no toxe of {model}") from None
        if not 1e-9 < out[kind] < 1e-7:
            raise CannotRun(f"{FET}: toxe {out[kind]} of {model} is not a gate oxide in m")
    return out
