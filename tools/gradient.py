#!/usr/bin/env python3
"""The gradient study of the trim DAC: a threshold gradient applied to the units of the
extracted layouts, common centroid (trimdac) against side by side (trimdac_sbs). Plan:
architecture, section 4; run by `make gradient`.

    python3 tools/gradient.py model --cc build/gradient/trimdac_flat.ext \\
        --sbs build/gradient/trimdac_sbs_flat.ext --unit-runs DIR \\
        --limits signoff/trimdac.limits.toml --out build/gradient
    python3 tools/gradient.py sim --model build/gradient/model.json --placement sbs \\
        --cell trimdac_sbs                        (the command of bench gradient_sbs)
    python3 tools/gradient.py compare --model build/gradient/model.json --placement sbs --run DIR
    python3 tools/gradient.py report --model build/gradient/model.json --compare F F \\
        --md F --svg F [--commit C] [--date D]

Units and branches. Read from Magic's extraction of the flattened layout (tools/
extract_flat.tcl; the records parsed by tools/centroid.py's reader, the `port` lines read
here), never from the planner's numbers:
  unit       a MOS whose gate is on the array's gate net (--gate, default ibias, a port);
             dummies (gate on a body net) have no gate there and take no part. Every unit
             has one size (l=, w=), else the model cannot run. A MOS record holds a gate and
             two diffusions, else the model cannot run.
  reference  a unit with a diffusion on the gate net (the mirror's diode, D0).
  switch     a MOS, no unit, with one diffusion on a unit's drain (the diffusion net that is
             no body net) and the other on an output port (iout_p or iout_n).
  branch     the bit of a unit: from the gates of its drain's switches, the nets reached
             through devices, each step from a net on a device's diffusion to that device's
             gate net, up to 4 steps, never through a unit, a body net, an output or the
             gate net; the bit is k where a reached net is the port b<k> (--bit-prefix; k a
             whole number without leading zeros). A unit with no switch, or that reaches no
             bit or two, cannot be placed, and the model cannot run.
  location   the channel's centre: the record's lower-left corner (x, y) plus (l/2, w/2).
             sic::mirror draws every finger with a vertical gate (channel length along x),
             so this is one constant offset for every unit; the record does not say a
             device's orientation, and a unit turned by 90 degrees would sit ((w - l)/2,
             (l - w)/2) off (-1, +1 um at W 5 L 7).
The bits found must be b0 .. b<N-1> for N = --bits (default 6). The two placements must
have one unit size, one reference count and one count per bit.

The model. For a gradient of g mV per 100 um at angle theta (degrees from +x), about the
centre c of the units' bounding box, each unit's threshold shifts by
    dVt_i = g * 1e-3 / 100 um * ((x_i - cx) cos theta + (y_i - cy) sin theta)     [V]
and for a bowl of h mV at 100 um from the centre
    dVt_i = h * 1e-3 * (|r_i - c| / 100 um)^2                                      [V].
Each unit's current at the units' gm/Id, held constant over the shift:
    I_i / Iu = exp(-gm_id * (dVt_i - V)),  mean over the reference of exp(-gm_id (dVt_r - V)) = 1
(the reference is forced to carry Iu and sets the common gate shift V; to first order,
I_i / Iu = 1 - gm_id (dVt_i - mean dVt_ref)). gm/Id is read from the unit bench's run at
each corner (bench unit of signoff/trimdac.toml: gm_id = d ln(I)/dVg of the 63 output units
at Iu). Bit k's current is the sum over its units; code n's current is the sum over its set
bits; DNL and INL over the 2^N codes by tools/dnl.py's end-point definitions. The worst DNL
is the step of largest |DNL| (signed; the lowest code of equal ones); INL is given as its
largest magnitude. g and h: finite, at most 1000 mV in magnitude.

The rule. At every g, angle, bowl h and corner: where the side-by-side array's worst |DNL|
exceeds 0.01 LSB, the common-centroid array's worst |DNL| must be below it; where it does
not, the common-centroid one must be at most 0.01 LSB too, and the row is printed as not
compared. A zero gradient must give zero DNL (|DNL| < 1e-9 LSB: the branch counts are
binary), else the model cannot run; so must a run where no row is compared.

The second simulation (sim, compare). The bench gradient_cc or gradient_sbs runs `sim` at
one corner: it reads the cell's extracted netlist ($SIGNOFF_NETLIST; the subcircuit's pins
are its ports), finds its units and their bits by the same tracing on the netlist's devices,
gives each unit one threshold shift of the model's (--sim-g for the side by side,
--sim-g-cc for the common centroid, whose DNL is of second order only; --sim-angle; units of
one bit in parallel on the same nets are interchangeable, so the shifts of the bit are given
in the netlist's order), writes a deck that sweeps the 2^N codes once as drawn and once with
each unit's delvto raised by its shift (ngspice `alter`, each value read back in the run:
their differences must sum under 1e-12 V a unit), runs ngspice in $SIGNOFF_DIR and prints
the worst DNL of both sweeps; a line of ngspice's log with "error" or "no such vector"
voids the run. `compare` holds the simulated DNL change (with shifts minus as drawn) at
every code to the model's, at the run's corner, placement and gradient, within 0.05 of the
model's largest |DNL| plus 0.001 LSB; a model whose largest |DNL| is under 3 x 0.001 LSB
cannot be resolved, and the comparison cannot run. `report` takes only comparisons of the
model's own point.

| exit | meaning |
| ---- | ------- |
| 0 | model: every row passes the rule; sim: the sweeps ran; compare: every code within the tolerance; report: written, the run passed |
| 1 | model: a row fails the rule; compare: a code past the tolerance; report: written, and the run or a comparison failed |
| 2 | cannot run, cause on stderr: no row compared; an extraction file missing, empty or garbled (tools/centroid.py's reader), a subcell in it, no port line, a MOS record without two diffusions, a gate net or output that is no port, no unit, units of two sizes, a unit with no switch, no branch or two, bits that are not b0 .. b<N-1>, no reference, counts that are not binary, placements that differ in size or counts; a gradient that is no finite number or over 1000 mV; a corner name that is not plain; a unit run's log missing or without one gm_id; a netlist without the cell or with a line that does not parse; ngspice failing, an error in its log, alters not read back, a sweep file missing; a comparison below the resolution, of another placement, corner or gradient; a model file missing or garbled |
"""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

TOOLS = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(TOOLS))
import centroid  # noqa: E402  (the .ext reader)
import dnl  # noqa: E402  (the end-point DNL)
import gitrev  # noqa: E402  (the commit a doc names)

ANGLES = (0, 45, 90, 135)
COMPARE_FLOOR_LSB = 0.01      # the rule compares where the side-by-side worst |DNL| exceeds this
ZERO_DNL_LSB = 1e-9           # at zero gradient the model must give DNL under this
TRACE_STEPS = 4
MAX_SHIFT_MV = 1000.0         # --g, --bowl and --sim-g in mV (per 100 um, at 100 um)
SIM_REL_TOL = 0.05            # compare: of the model's largest |DNL|
SIM_ABS_TOL_LSB = 0.001       # compare: plus this
SIM_RESOLUTION = 3.0          # compare: the model's largest |DNL| must be this many SIM_ABS_TOL_LSB
ALTER_TOL_V = 1e-12           # sim: each unit's delvto after the alter, against the one asked


class CannotRun(Exception):
    """The study cannot be made from its inputs."""


class Dev:
    """One MOS: its gate, its two diffusions and its body as net keys, its size in um and
    its channel centre in um (None for a netlist's device)."""

    def __init__(self, name, gate, diffs, body, w, l, x=None, y=None, model=None):
        self.name, self.gate, self.diffs, self.body = name, gate, diffs, body
        self.w, self.l, self.x, self.y, self.model = w, l, x, y, model


class Circuit:
    """MOS devices, the names of each net (a net key maps to the set of its names) and the
    cell's ports (net keys)."""

    def __init__(self, devs, names, source, ports):
        self.devs, self.names, self.source, self.ports = devs, names, source, ports


def circuit_from_ext(path):
    """The MOS of a flat Magic extraction (tools/extract_flat.tcl) as a Circuit."""
    try:
        ext = centroid.read_ext(str(path))
        unit = ext.unit_um()
    except centroid.CheckError as e:
        raise CannotRun(f"{path}: {e}") from None
    names = {}

    def key(net):
        root = ext.root(net)
        names.setdefault(root, set()).add(net)
        return root

    for a, b in list(ext.parent.items()):
        key(a), key(b)
    ports = set()
    for lineno, line in centroid.logical_lines(pathlib.Path(path).read_text()):
        argv = centroid.tokens(line, lineno)
        if argv[0] == "port":
            if len(argv) < 2:
                raise CannotRun(f"{path}: line {lineno}: a port line without a name")
            ports.add(key(argv[1]))
    if not ports:
        raise CannotRun(f"{path}: no port line: the cell's ports are not known")
    devs = []
    for d in ext.devices:
        if not d.mos:
            continue
        if len(d.terms) != 3:
            raise CannotRun(f"{path}: line {d.lineno}: MOS record with {len(d.terms) - 1} "
                            "diffusions (two expected)")
        if d.sub is None:
            raise CannotRun(f"{path}: line {d.lineno}: MOS record without a substrate net")
        if "l" not in d.params or "w" not in d.params:
            raise CannotRun(f"{path}: line {d.lineno}: MOS record without l= and w=")
        l_um, w_um = int(d.params["l"]) * unit, int(d.params["w"]) * unit
        devs.append(Dev(f"line {d.lineno}", key(d.terms[0]), [key(t) for t in d.terms[1:3]],
                        key(d.sub), w_um, l_um, d.x * unit + l_um / 2, d.y * unit + w_um / 2))
    return Circuit(devs, names, str(path), ports)


SPICE_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def circuit_from_spice(path, cell):
    """The MOS lines of .subckt CELL of an extracted netlist as a Circuit, and the
    subcircuit's pins. Lines: X NAME D G S B MODEL key=value ... of a model holding 'fet'
    (w=, l= in um, no m= or mult= above 1); C lines and comments are skipped; any other
    element line inside the subcircuit cannot be read."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise CannotRun(f"{path}: cannot read: {e}") from None
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            lines.append(s)
    pins, devs, names, inside = None, [], {}, False
    for s in lines:
        f = s.split()
        low = f[0].lower()
        if low == ".subckt" and len(f) > 1 and f[1] == cell:
            pins, inside = f[2:], True
            continue
        if not inside:
            continue
        if low == ".ends":
            break
        if low.startswith("c"):
            continue
        nets = [t for t in f[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in f[1:] if "=" in t)
        if not (low.startswith("x") and len(nets) == 5 and "fet" in nets[4]):
            raise CannotRun(f"{path}: a line of .subckt {cell} that is no MOS: {s[:80]}")
        for k in ("w", "l"):
            if k not in params or not SPICE_NUMBER.match(params[k]):
                raise CannotRun(f"{path}: {f[0]}: {k}= is missing or not a number")
        for k in ("m", "mult"):
            if k in params and (not SPICE_NUMBER.match(params[k]) or float(params[k]) != 1):
                raise CannotRun(f"{path}: {f[0]}: {k}={params[k]}: one line per unit is needed")
        d, g, src, b = nets[:4]
        for n in (d, g, src, b):
            names.setdefault(n, set()).add(n)
        devs.append(Dev(f[0], g, [d, src], b, float(params["w"]), float(params["l"]),
                        model=nets[4]))
    if pins is None:
        raise CannotRun(f"{path}: no .subckt {cell}")
    if not devs:
        raise CannotRun(f"{path}: .subckt {cell} holds no MOS")
    for n in pins:
        names.setdefault(n, set()).add(n)
    return Circuit(devs, names, str(path), set(pins)), pins


def net_named(circuit, name):
    keys = [k for k, ns in circuit.names.items() if name in ns]
    if not keys:
        raise CannotRun(f"{circuit.source}: no net named {name}")
    return keys[0]


def bit_re_of(prefix):
    """b0, b1, ..., b10: the prefix and a whole number without leading zeros."""
    return re.compile(r"^" + re.escape(prefix) + r"(0|[1-9][0-9]*)$")


def bits_named(circuit, net, bit_re):
    return {int(m.group(1)) for name in circuit.names.get(net, ())
            for m in [bit_re.match(name)] if m and net in circuit.ports}


def bit_of(circuit, drain, units, gnet, outputs, bit_re):
    """(bits reached, switches) of a unit's drain net (see the module's doc): the switches
    are the devices, no unit, with one diffusion on DRAIN and the other on an output; from
    their gates, each step goes from a net on a device's diffusion to that device's gate,
    never through a unit, a body net or the gate net GNET."""
    bodies = {d.body for d in circuit.devs}
    switches = [d for d in circuit.devs if d not in units and drain in d.diffs
                and any(o in d.diffs for o in outputs) and drain not in outputs]
    frontier = list(dict.fromkeys(s.gate for s in switches if s.gate not in bodies))
    seen = set(frontier) | bodies | {gnet, drain} | set(outputs)
    found = set().union(*(bits_named(circuit, n, bit_re) for n in frontier))
    for _ in range(TRACE_STEPS):
        nxt = []
        for n in frontier:
            for d in circuit.devs:
                if d not in units and n in d.diffs and d.gate not in seen:
                    seen.add(d.gate)
                    nxt.append(d.gate)
        for n in nxt:
            found |= bits_named(circuit, n, bit_re)
        frontier = nxt
    return found, switches


def array_of(circuit, gate="ibias", bits=6, bit_prefix="b", outputs=("iout_p", "iout_n")):
    """{'ref': [Dev], 'bits': [[Dev] for bit 0 .. bits-1]}: the units and their branches."""
    gnet = net_named(circuit, gate)
    outs = [net_named(circuit, o) for o in outputs]
    for name, net in [(gate, gnet)] + list(zip(outputs, outs)):
        if net not in circuit.ports:
            raise CannotRun(f"{circuit.source}: net {name} is no port of the cell")
    bit_re = bit_re_of(bit_prefix)
    bodies = {d.body for d in circuit.devs}
    units = [d for d in circuit.devs if d.gate == gnet]
    if not units:
        raise CannotRun(f"{circuit.source}: no unit (no MOS with its gate on {gate})")
    sizes = {(round(d.w, 4), round(d.l, 4)) for d in units}
    if len(sizes) > 1:
        raise CannotRun(f"{circuit.source}: units of {len(sizes)} sizes (w, l): "
                        + ", ".join(f"{w:g}/{l:g}" for w, l in sorted(sizes)))
    ref, by_bit = [], {}
    for d in units:
        if gnet in d.diffs:
            ref.append(d)
            continue
        drains = [n for n in d.diffs if n not in bodies]
        if len(drains) != 1:
            raise CannotRun(f"{circuit.source}: unit {d.name}: {len(drains)} diffusions off "
                            "the body nets: no drain")
        found, switches = bit_of(circuit, drains[0], units, gnet, outs, bit_re)
        if len(found) != 1:
            what = ("no branch (no switch from its drain to " + " or ".join(outputs) + ")"
                    if not switches else "no branch" if not found else
                    "two branches (" + ", ".join(f"{bit_prefix}{k}" for k in sorted(found)) + ")")
            raise CannotRun(f"{circuit.source}: unit {d.name} on net "
                            f"{sorted(circuit.names[drains[0]])[0]}: {what}")
        by_bit.setdefault(found.pop(), []).append(d)
    if not ref:
        raise CannotRun(f"{circuit.source}: no reference unit (a unit with a diffusion on {gate})")
    if sorted(by_bit) != list(range(bits)):
        raise CannotRun(f"{circuit.source}: bits found " + (", ".join(
            f"{bit_prefix}{k}" for k in sorted(by_bit)) or "none")
            + f"; expected {bit_prefix}0 .. {bit_prefix}{bits - 1}")
    return {"ref": ref, "bits": [by_bit[k] for k in range(bits)], "size": sizes.pop()}


def centre(array):
    pts = [(d.x, d.y) for d in array["ref"] + [u for b in array["bits"] for u in b]]
    xs, ys = [p[0] for p in pts], [p[1] for p in pts]
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def shifts(array, kind, value, angle=0.0):
    """{'ref': [dVt], 'bits': [[dVt] ...]} in V: kind 'linear' (value g in mV per 100 um,
    angle in degrees) or 'bowl' (value h in mV at 100 um)."""
    cx, cy = centre(array)
    c, s = math.cos(math.radians(angle or 0.0)), math.sin(math.radians(angle or 0.0))

    def dvt(d):
        if kind == "linear":
            return value * 1e-3 / 100.0 * ((d.x - cx) * c + (d.y - cy) * s)
        return value * 1e-3 * ((d.x - cx) ** 2 + (d.y - cy) ** 2) / 100.0 ** 2

    return {"ref": [dvt(d) for d in array["ref"]],
            "bits": [[dvt(d) for d in b] for b in array["bits"]]}


def sweep_of(shift, gm_id):
    """Code currents in units of Iu, codes 0 .. 2^N - 1, from the shifts."""
    common = -math.log(sum(math.exp(-gm_id * v) for v in shift["ref"]) / len(shift["ref"])) / gm_id
    bit_i = [sum(math.exp(-gm_id * (v - common)) for v in b) for b in shift["bits"]]
    return [sum(i for k, i in enumerate(bit_i) if code >> k & 1)
            for code in range(2 ** len(bit_i))]


def worst(dnl_list):
    """(signed DNL of largest magnitude, code at the step's upper end; the lowest code of
    equal ones)."""
    k = max(range(len(dnl_list)), key=lambda i: (abs(dnl_list[i]), -i))
    return dnl_list[k], k + 1


def verdict(cc, sbs):
    """The rule on one row's worst DNL of both placements: where the side by side is at
    most the floor, the common centroid must be at most the floor too (else FAIL) and the
    row is not compared; above it, the common centroid must be below the side by side."""
    if abs(sbs) <= COMPARE_FLOOR_LSB:
        return "not compared" if abs(cc) <= COMPARE_FLOOR_LSB else "FAIL"
    return "PASS" if abs(cc) < abs(sbs) else "FAIL"


def curve_of(shift, gm_id):
    """(DNL list, INL list) in LSB of the code currents from the shifts."""
    try:
        return dnl.curve(sweep_of(shift, gm_id))[1:]
    except dnl.CannotRun as e:
        raise CannotRun(str(e)) from None


def dnl_of(shift, gm_id):
    return curve_of(shift, gm_id)[0]


def read_gm_id(runs, corners):
    """{corner: gm_id} from DIR/CORNER/run.log of the unit bench (one `gm_id = X` line)."""
    out = {}
    for c in corners:
        log = pathlib.Path(runs) / c / "run.log"
        try:
            text = log.read_text()
        except (OSError, UnicodeDecodeError) as e:
            raise CannotRun(f"{log}: cannot read: {e}") from None
        vals = re.findall(r"^gm_id\s*=\s*(\S+)\s*$", text, re.M)
        if len(vals) != 1:
            raise CannotRun(f"{log}: {len(vals)} lines `gm_id = X` (one expected)")
        try:
            v = float(vals[0])
        except ValueError:
            raise CannotRun(f"{log}: gm_id {vals[0]!r} is not a number") from None
        if not (math.isfinite(v) and 1.0 <= v <= 60.0):
            raise CannotRun(f"{log}: gm_id {vals[0]} is outside 1 .. 60 /V")
        out[c] = v
    return out


def read_corners(path):
    """The names of the [[corner]] tables of a limits file, in order."""
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
        names = [c["name"] for c in data["corner"]]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError) as e:
        raise CannotRun(f"{path}: no corner names: {e}") from None
    if not names or len(set(names)) != len(names):
        raise CannotRun(f"{path}: corner names {names}: none, or one given twice")
    bad = [n for n in names if not (isinstance(n, str) and re.fullmatch(r"[A-Za-z0-9_]+", n))]
    if bad:
        raise CannotRun(f"{path}: corner name {bad[0]!r} is not a plain name")
    return names


def floats(text, what):
    try:
        vals = [float(t) for t in text.split(",") if t.strip()]
    except ValueError:
        raise CannotRun(f"{what} {text!r}: not a list of numbers") from None
    if not vals:
        raise CannotRun(f"{what}: empty")
    bad = [v for v in vals if not (math.isfinite(v) and abs(v) <= MAX_SHIFT_MV)]
    if bad:
        raise CannotRun(f"{what} {text!r}: {bad[0]} is no finite number within +-{MAX_SHIFT_MV} mV")
    return vals


def cmd_model(args):
    corners = read_corners(args.limits)
    gm = read_gm_id(args.unit_runs, corners)
    gs, hs = floats(args.g, "--g"), floats(args.bowl, "--bowl")
    arrays = {p: array_of(circuit_from_ext(f), args.gate, args.bits)
              for p, f in (("cc", args.cc), ("sbs", args.sbs))}
    for p, a in arrays.items():
        counts = [len(b) for b in a["bits"]]
        print(f"gradient: {p}: {len(a['ref'])} reference and {sum(counts)} bit units, "
              f"per bit {counts}; centre ({centre(a)[0]:.3f}, {centre(a)[1]:.3f}) um")
        zero = dnl_of(shifts(a, "linear", 0.0), 1.0)
        if max(abs(v) for v in zero) >= ZERO_DNL_LSB:
            raise CannotRun(f"{p}: DNL {worst(zero)[0]:.3g} LSB at zero gradient: the branch "
                            f"counts {counts} are not binary")
    shape = {p: (a["size"], len(a["ref"]), [len(b) for b in a["bits"]]) for p, a in arrays.items()}
    if shape["cc"] != shape["sbs"]:
        raise CannotRun("the two placements differ in unit size (w, l um), reference units or "
                        f"units per bit: cc {shape['cc']}, sbs {shape['sbs']}")
    rows, failed = [], 0
    cases = [("linear", g, a) for g in gs for a in ANGLES] + [("bowl", h, None) for h in hs]
    for kind, value, angle in cases:
        for corner in corners:
            row = {"kind": kind, "value": value, "angle": angle, "corner": corner,
                   "gm_id": gm[corner]}
            for p, a in arrays.items():
                d, i = curve_of(shifts(a, kind, value, angle or 0.0), gm[corner])
                row[p], row[p + "_code"] = worst(d)
                row[p + "_inl"] = max(abs(v) for v in i)
            row["ratio"] = abs(row["cc"]) / abs(row["sbs"]) if row["sbs"] else None
            row["verdict"] = verdict(row["cc"], row["sbs"])
            failed += row["verdict"] == "FAIL"
            rows.append(row)
            where = f"{value:g} mV/100um at {angle} deg" if kind == "linear" else \
                f"bowl {value:g} mV at 100 um"
            ratio = "-" if row["ratio"] is None else f"{row['ratio']:.4f}"
            print(f"gradient: {where}, {corner} (gm/Id {gm[corner]:.3f} /V): cc {row['cc']:+.5f} "
                  f"LSB (code {row['cc_code']}), sbs {row['sbs']:+.5f} LSB (code "
                  f"{row['sbs_code']}), ratio {ratio}; |INL| cc {row['cc_inl']:.5f}, sbs "
                  f"{row['sbs_inl']:.5f} LSB: {row['verdict']}")
    if not any(r["verdict"] in ("PASS", "FAIL") for r in rows):
        raise CannotRun(f"no row compared: the side-by-side worst |DNL| is at most "
                        f"{COMPARE_FLOOR_LSB} LSB at every gradient, angle and corner")
    if args.sim_corner not in gm:
        raise CannotRun(f"--sim-corner {args.sim_corner} is not among --corners")
    sim = {"angle": args.sim_angle, "corner": args.sim_corner,
           "gm_id": gm[args.sim_corner], "placements": {}}
    for p, a in arrays.items():
        g = args.sim_g_cc if p == "cc" else args.sim_g
        sh = shifts(a, "linear", g, args.sim_angle)
        sim["placements"][p] = {"g": g, "shifts": sh, "dnl": dnl_of(sh, gm[args.sim_corner])}
    plot = {"g": args.sim_g, "angle": args.sim_angle, "corner": args.sim_corner,
            "dnl": {p: dnl_of(shifts(a, "linear", args.sim_g, args.sim_angle), gm[args.sim_corner])
                    for p, a in arrays.items()}}
    model = {"gate": args.gate, "bits": args.bits, "gm_id": gm, "rows": rows, "sim": sim,
             "plot": plot,
             "units": {p: {"ref": [[d.x, d.y] for d in a["ref"]],
                           "bits": [[[d.x, d.y] for d in b] for b in a["bits"]]}
                       for p, a in arrays.items()},
             "inputs": {"cc": str(args.cc), "sbs": str(args.sbs),
                        "unit_runs": str(args.unit_runs)}}
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "model.json").write_text(json.dumps(model, indent=1) + "\n")
    compared = sum(r["verdict"] in ("PASS", "FAIL") for r in rows)
    print(f"gradient: {compared} compared, {failed} failed, "
          f"{sum(r['verdict'] == 'not compared' for r in rows)} not compared "
          f"(side by side under {COMPARE_FLOOR_LSB} LSB); "
          f"{out / 'model.json'}: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


def read_model(path):
    try:
        model = json.loads(pathlib.Path(path).read_text())
        model["sim"]["placements"], model["rows"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise CannotRun(f"{path}: not a model file of tools/gradient.py: {e}") from None
    return model


def read_iu(sizes):
    try:
        text = pathlib.Path(sizes).read_text()
    except OSError as e:
        raise CannotRun(f"{sizes}: cannot read: {e}") from None
    m = re.search(r"^set\s+trimdac::size\(iu\)\s+(\S+)", text, re.M)
    if not m:
        raise CannotRun(f"{sizes}: no trimdac::size(iu)")
    return m.group(1)


def sim_deck(header, netlist, cell, pins, bits, iu, alters):
    """The deck: both sweeps of the codes, as drawn and with the shifts."""
    lines = [f"* gradient: {cell}, the codes as drawn and with per-unit threshold shifts "
             "(written by tools/gradient.py sim)",
             f".include {header}", f".include {netlist}",
             "xdut " + " ".join("GND" if p.lower() == "vss" else p for p in pins) + f" {cell}",
             "VDD vdd GND {vdd}", "VP iout_p GND 1.8", "VN iout_n GND 1.8",
             f"IBIAS vdd ibias {iu}", "VCODE code GND 0"]
    for k in range(bits):
        lines.append(f"B{k} b{k} GND V = 'vdd * (floor((V(code) + 0.5) / {2 ** k}) - 2 * "
                     f"floor((V(code) + 0.5) / {2 ** (k + 1)}))'")
    lines += [".control", f"dc VCODE 0 {2 ** bits - 1} 1",
              "let idiff = i(VN) - i(VP)", "wrdata codes_drawn.txt idiff"]
    for i, (inst, model, dv) in enumerate(alters):
        dev = f"@m.xdut.{inst.lower()}.m{model.lower()}[delvto]"
        lines += [f"let base{i} = {dev}", f"let new{i} = base{i} + {dv:.9e}",
                  f"alter {dev} = new{i}"]
    lines.append("let alter_err = 0")
    for i, (inst, model, dv) in enumerate(alters):
        dev = f"@m.xdut.{inst.lower()}.m{model.lower()}[delvto]"
        lines.append(f"let alter_err = alter_err + abs({dev} - new{i})")
    lines += [f"echo alter_units = {len(alters)}", "print alter_err",
              f"dc VCODE 0 {2 ** bits - 1} 1", "let idiff = i(VN) - i(VP)",
              "wrdata codes_shifted.txt idiff", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cmd_sim(args):
    model = read_model(args.model)
    place = model["sim"]["placements"].get(args.placement)
    if place is None:
        raise CannotRun(f"{args.model}: no placement {args.placement}")
    env = {k: os.environ.get(k) for k in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise CannotRun(", ".join(missing) + " not set: run as a bench command of signoff")
    circuit, pins = circuit_from_spice(env["SIGNOFF_NETLIST"], args.cell)
    array = array_of(circuit, model["gate"], model["bits"])
    sh = place["shifts"]
    groups = [("ref", array["ref"], sh["ref"])] + [
        (f"b{k}", array["bits"][k], sh["bits"][k]) for k in range(model["bits"])]
    alters = []
    for what, devs, dvs in groups:
        if len(devs) != len(dvs):
            raise CannotRun(f"{args.cell}: {what} has {len(devs)} units in the netlist and "
                            f"{len(dvs)} in the layout's extraction")
        alters += [(d.name, d.model, dv) for d, dv in zip(devs, dvs)]
    run = pathlib.Path(env["SIGNOFF_DIR"])
    deck = run / "gradient.sp"
    deck.write_text(sim_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], args.cell, pins,
                             model["bits"], read_iu(args.sizes), alters))
    for f in ("codes_drawn.txt", "codes_shifted.txt"):
        (run / f).unlink(missing_ok=True)
    with open(run / "gradient.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, stdout=log,
                            stderr=subprocess.STDOUT, timeout=1200).returncode
    if rc != 0:
        raise CannotRun(f"ngspice exited {rc}: {run / 'gradient.log'}")
    log_text = (run / "gradient.log").read_text(errors="replace")
    errors = [ln for ln in log_text.splitlines() if re.search(r"\berror\b|no such vector", ln, re.I)]
    if errors:
        raise CannotRun(f"{run / 'gradient.log'}: {errors[0].strip()}")
    checks = re.findall(r"^alter_units = (\d+)\s*$", log_text, re.M)
    errs = re.findall(r"^alter_err\s*=\s*(\S+)\s*$", log_text, re.M)
    if checks != [str(len(alters))] or len(errs) != 1:
        raise CannotRun(f"{run / 'gradient.log'}: no check of the {len(alters)} alters")
    try:
        alter_err = float(errs[0])
    except ValueError:
        raise CannotRun(f"{run / 'gradient.log'}: alter_err {errs[0]!r} is not a number") from None
    if not alter_err <= ALTER_TOL_V * len(alters):
        raise CannotRun(f"{run / 'gradient.log'}: the units' delvto after the alters differ "
                        f"from the shifts by {alter_err:g} V in all")
    out = {}
    for tag in ("drawn", "shifted"):
        try:
            sweep = dnl.read_sweep(str(run / f"codes_{tag}.txt"), 2 ** model["bits"])
            out[tag] = dnl.curve(sweep)[1]
        except dnl.CannotRun as e:
            raise CannotRun(str(e)) from None
    (run / "gradient_sim.json").write_text(json.dumps(
        {"cell": args.cell, "placement": args.placement, "units": len(alters),
         "corner": os.environ.get("SIGNOFF_CORNER"), "g": place["g"],
         "angle": model["sim"]["angle"], "alter_err": alter_err,
         "dnl_drawn": out["drawn"], "dnl_shifted": out["shifted"]}) + "\n")
    for tag in ("drawn", "shifted"):
        v, code = worst(out[tag])
        print(f"dnl_{tag}_lsb = {v:.6f}")
        print(f"dnl_{tag}_code = {code}")
    print(f"units_shifted = {len(alters)}")
    return 0


def cmd_compare(args):
    model = read_model(args.model)
    place = model["sim"]["placements"].get(args.placement)
    if place is None:
        raise CannotRun(f"{args.model}: no placement {args.placement}")
    path = pathlib.Path(args.run) / "gradient_sim.json"
    try:
        sim = json.loads(path.read_text())
        drawn, shifted = sim["dnl_drawn"], sim["dnl_shifted"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise CannotRun(f"{path}: no simulation result: {e}") from None
    if sim.get("corner") != model["sim"]["corner"]:
        raise CannotRun(f"{path}: run at corner {sim.get('corner')}, the model's point is at "
                        f"{model['sim']['corner']}")
    if sim.get("placement") != args.placement:
        raise CannotRun(f"{path}: a run of placement {sim.get('placement')}, compared as "
                        f"{args.placement}")
    if (sim.get("g"), sim.get("angle")) != (place["g"], model["sim"]["angle"]):
        raise CannotRun(f"{path}: run at {sim.get('g')} mV/100um, {sim.get('angle')} deg; the "
                        f"model's point is {place['g']} mV/100um, {model['sim']['angle']} deg")
    want = place["dnl"]
    if not (len(drawn) == len(shifted) == len(want)):
        raise CannotRun(f"{path}: {len(shifted)} steps simulated, {len(want)} in the model")
    if max(abs(v) for v in want) < SIM_RESOLUTION * SIM_ABS_TOL_LSB:
        raise CannotRun(f"the model's largest |DNL| at this point, {max(abs(v) for v in want):.2e} "
                        f"LSB, is under {SIM_RESOLUTION:g} x {SIM_ABS_TOL_LSB} LSB: the comparison "
                        "cannot resolve it (a larger --sim-g)")
    tol = SIM_REL_TOL * max(abs(v) for v in want) + SIM_ABS_TOL_LSB
    diffs = [s - d - w for s, d, w in zip(shifted, drawn, want)]
    k = max(range(len(diffs)), key=lambda i: (abs(diffs[i]), -i))
    sim_worst, sim_code = worst([s - d for s, d in zip(shifted, drawn)])
    mod_worst, mod_code = worst(want)
    ok = abs(diffs[k]) <= tol
    result = {"placement": args.placement, "corner": model["sim"]["corner"],
              "g": place["g"], "angle": model["sim"]["angle"],
              "gm_id": model["sim"]["gm_id"], "model_worst": mod_worst, "model_code": mod_code,
              "sim_worst": sim_worst, "sim_code": sim_code, "drawn_worst": worst(drawn)[0],
              "largest_difference": diffs[k], "difference_code": k + 1, "tolerance": tol,
              "sim_dnl": [s - d for s, d in zip(shifted, drawn)], "model_dnl": want,
              "verdict": "PASS" if ok else "FAIL", "run": str(args.run)}
    if args.out:
        pathlib.Path(args.out).write_text(json.dumps(result, indent=1) + "\n")
    print(f"gradient compare {args.placement} ({place['g']:g} mV/100um at "
          f"{model['sim']['angle']:g} deg, {model['sim']['corner']}): model worst "
          f"{mod_worst:+.5f} LSB (code {mod_code}), simulated {sim_worst:+.5f} LSB (code "
          f"{sim_code}); largest difference {diffs[k]:+.5f} LSB at code {k + 1}, tolerance "
          f"{tol:.5f}: {result['verdict']}")
    return 0 if ok else 1


STUDY_INPUTS = ["lib", "blocks/trimdac", "tools/gradient.py", "tools/extract_flat.tcl",
                "tools/centroid.py", "tools/dnl.py", "signoff/trimdac.toml", "Makefile"]
PLACEMENT_NAME = {"cc": "common centroid (trimdac)", "sbs": "side by side (trimdac_sbs)"}


def fmt(v):
    if v and abs(v) < 1e-3:
        return f"{v:+.2e}"
    return f"{v:+.5f}" if abs(v) < 0.1 else f"{v:+.4f}"


def svg_plot(model, compares, title):
    """An SVG of DNL against code: the model's curve of each placement at one gradient
    (the model's plot point, that of the side by side's second simulation), and as dots
    the simulated DNL change of each comparison made at that gradient."""
    W, H, L, R, T, B = 720, 420, 70, 20, 40, 60
    curves = {p: model["plot"]["dnl"][p] for p in ("cc", "sbs")}
    dots = {c["placement"]: c["sim_dnl"] for c in compares if c["g"] == model["plot"]["g"]}
    vals = [v for c in list(curves.values()) + list(dots.values()) for v in c]
    lo, hi = min(vals + [0.0]), max(vals + [0.0])
    step = 0.5 if hi - lo <= 5 else 1.0
    lo, hi = math.floor(lo / step) * step, math.ceil(hi / step) * step
    if hi == lo:
        hi = lo + step
    n = len(next(iter(curves.values())))

    def X(k):
        return L + (k - 1) / max(n - 1, 1) * (W - L - R)

    def Y(v):
        return T + (hi - v) / (hi - lo) * (H - T - B)

    colour = {"cc": "#1f5fbf", "sbs": "#c03020"}
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" '
           f'viewBox="0 0 {W} {H}" font-family="sans-serif" font-size="12">',
           f'<rect width="{W}" height="{H}" fill="white"/>',
           f'<text x="{W / 2}" y="20" text-anchor="middle" font-size="13">{title}</text>']
    v = lo
    while v <= hi + 1e-9:
        out.append(f'<line x1="{L}" y1="{Y(v):.1f}" x2="{W - R}" y2="{Y(v):.1f}" '
                   f'stroke="{"#888" if abs(v) < 1e-9 else "#ddd"}"/>')
        out.append(f'<text x="{L - 6}" y="{Y(v) + 4:.1f}" text-anchor="end">{v:g}</text>')
        v += step
    for k in (1, 8, 16, 24, 32, 40, 48, 56, 63):
        if k <= n:
            out.append(f'<line x1="{X(k):.1f}" y1="{H - B}" x2="{X(k):.1f}" y2="{H - B + 4}" stroke="#000"/>')
            out.append(f'<text x="{X(k):.1f}" y="{H - B + 18}" text-anchor="middle">{k}</text>')
    out.append(f'<rect x="{L}" y="{T}" width="{W - L - R}" height="{H - T - B}" fill="none" stroke="#000"/>')
    out.append(f'<text x="{(L + W - R) / 2}" y="{H - 20}" text-anchor="middle">code (upper end of the step)</text>')
    out.append(f'<text x="18" y="{(T + H - B) / 2}" text-anchor="middle" '
               f'transform="rotate(-90 18 {(T + H - B) / 2})">DNL (LSB)</text>')
    for p, c in curves.items():
        pts = " ".join(f"{X(k + 1):.1f},{Y(v):.1f}" for k, v in enumerate(c))
        out.append(f'<polyline points="{pts}" fill="none" stroke="{colour[p]}" stroke-width="1.5"/>')
    for p, c in dots.items():
        for k, v in enumerate(c):
            out.append(f'<circle cx="{X(k + 1):.1f}" cy="{Y(v):.1f}" r="2.5" fill="none" stroke="{colour[p]}"/>')
    ly = T + 16
    for p in ("cc", "sbs"):
        out.append(f'<line x1="{L + 12}" y1="{ly - 4}" x2="{L + 36}" y2="{ly - 4}" stroke="{colour[p]}" stroke-width="1.5"/>')
        sim = ", ngspice (circles)" if p in dots else ""
        out.append(f'<text x="{L + 42}" y="{ly}">{PLACEMENT_NAME[p]}: model (line){sim}</text>')
        ly += 16
    out.append("</svg>")
    return "\n".join(out) + "\n"


def cmd_report(args):
    model = read_model(args.model)
    compares = []
    for f in args.compare:
        try:
            c = json.loads(pathlib.Path(f).read_text())
            c["placement"], c["sim_dnl"], c["verdict"]
        except (OSError, ValueError, KeyError, TypeError) as e:
            raise CannotRun(f"{f}: not a comparison of tools/gradient.py: {e}") from None
        compares.append(c)
    if sorted(c["placement"] for c in compares) != ["cc", "sbs"]:
        raise CannotRun("--compare: one comparison of each placement, cc and sbs, is needed")
    for c, f in zip(compares, args.compare):
        place = model["sim"]["placements"][c["placement"]]
        same = (c.get("g"), c.get("angle"), c.get("corner")) == (
            place["g"], model["sim"]["angle"], model["sim"]["corner"])
        want = c.get("model_dnl") or []
        if not (same and len(want) == len(place["dnl"])
                and all(abs(a - b) <= 1e-12 for a, b in zip(want, place["dnl"]))):
            raise CannotRun(f"{f}: a comparison of another point than the model's "
                            f"({place['g']:g} mV/100um, {model['sim']['angle']:g} deg, "
                            f"{model['sim']['corner']}, its DNL)")
    nb = model["bits"]
    if args.commit:
        commit = args.commit
    else:
        try:
            commit = gitrev.head_commit(TOOLS.parent, STUDY_INPUTS, "the study's inputs")
        except gitrev.GitError as e:
            raise CannotRun(str(e)) from None
    date = args.date or time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    rows, gm, sim = model["rows"], model["gm_id"], model["sim"]
    if "plot" not in model:
        raise CannotRun(f"{args.model}: no plot section")
    failed = [r for r in rows if r["verdict"] == "FAIL"] + [c for c in compares if c["verdict"] == "FAIL"]
    hot = max(gm, key=lambda c: (gm[c], c))
    md = [f"Generated by tools/gradient.py report (`make gradient-doc`) from the run of "
          f"`make gradient` at commit {commit}, {date}; do not edit.", "",
          "# trimdac: the gradient study", "",
          "A linear threshold gradient (and a bowl) applied to the unit transistors of both "
          "extracted layouts of trimdac: the common-centroid array (trimdac, sic::mirror "
          "-pattern centroid -rows 8) and the side-by-side one (trimdac_sbs, -pattern "
          "sidebyside, one row in branch order). Model and rule: tools/gradient.py; plan: "
          "architecture, section 4.", "",
          "- Units and their bits: from Magic's extraction of each flattened layout "
          "(tools/extract_flat.tcl on build/trimdac, drawn by `make block B=trimdac`).",
          "- gm/Id: bench unit of signoff/trimdac.toml on the extracted netlist of trimdac, "
          "at each corner (`signoff sim signoff/trimdac.toml unit`).",
          f"- DNL: end-point LSB over the {2 ** nb} codes (tools/dnl.py); worst: the step of largest "
          "|DNL|, signed, with the code at its upper end.",
          f"- Rule: where the side-by-side worst |DNL| exceeds {COMPARE_FLOOR_LSB} LSB, the "
          "common-centroid worst |DNL| is below it; where it does not, the common-centroid one "
          f"is at most {COMPARE_FLOOR_LSB} LSB too (the row is then not compared); at every "
          "gradient, angle, bowl and corner.",
          f"- Verdict of this run: {'FAIL' if failed else 'PASS'} ({sum(r['verdict'] in ('PASS', 'FAIL') for r in rows)} "
          f"compared, {len([r for r in rows if r['verdict'] == 'FAIL'])} failed; "
          f"{sum(r['verdict'] == 'not compared' for r in rows)} not compared; second "
          f"simulation {', '.join(c['placement'] + ' ' + c['verdict'] for c in compares)}).", "",
          "## Units read from the extraction", "",
          f"| placement | reference fingers | bit fingers b0 .. b{nb - 1} | centre x, y (um) | extent x, y (um) |",
          "|---|---|---|---|---|"]
    for p in ("cc", "sbs"):
        u = model["units"][p]
        pts = u["ref"] + [q for b in u["bits"] for q in b]
        xs, ys = [q[0] for q in pts], [q[1] for q in pts]
        md.append(f"| {PLACEMENT_NAME[p]} | {len(u['ref'])} | {' '.join(str(len(b)) for b in u['bits'])} | "
                  f"{(min(xs) + max(xs)) / 2:.3f}, {(min(ys) + max(ys)) / 2:.3f} | "
                  f"{max(xs) - min(xs):.3f}, {max(ys) - min(ys):.3f} |")
    md += ["", "Extent: between the channel centres of the outermost units.", "",
           "## gm/Id of the units", "", "| corner | gm/Id (1/V) |", "|---|---|"]
    md += [f"| {c} | {gm[c]:.3f} |" for c in gm]
    md += ["", f"## Worst DNL at 1 mV per 100 um", "",
           f"At {hot}, the corner of the largest gm/Id ({gm[hot]:.3f} /V); the bowl: 1 mV at "
           "100 um from the array's centre.", "",
           "| gradient | common centroid, worst DNL (LSB, code) | side by side, worst DNL (LSB, code) | ratio of abs values | rule | common centroid, largest abs INL (LSB) | side by side, largest abs INL (LSB) |",
           "|---|---|---|---|---|---|---|"]
    pick = [r for r in rows if r["corner"] == hot and r["value"] == 1.0]
    if len(pick) < 5:
        raise CannotRun(f"{args.model}: no rows at 1 mV per 100 um and at the bowl of 1 mV at {hot}")
    for r in pick:
        where = f"linear, {r['angle']} deg" if r["kind"] == "linear" else "bowl"
        ratio = "-" if r["ratio"] is None else f"{r['ratio']:.2e}"
        md.append(f"| {where} | {fmt(r['cc'])} ({r['cc_code']}) | {fmt(r['sbs'])} ({r['sbs_code']}) | "
                  f"{ratio} | {r['verdict']} | {fmt(r['cc_inl'])[1:]} | {fmt(r['sbs_inl'])[1:]} |")
    md += ["", "## Every gradient and corner", "",
           "Largest |worst DNL| over the corners, and the rule's count.", "",
           "| gradient | common centroid (LSB) | side by side (LSB) | PASS | FAIL | not compared |",
           "|---|---|---|---|---|---|"]
    keys = []
    for r in rows:
        k = (r["kind"], r["value"], r["angle"])
        if k not in keys:
            keys.append(k)
    for k in keys:
        rs = [r for r in rows if (r["kind"], r["value"], r["angle"]) == k]
        where = f"{k[1]:g} mV/100 um, {k[2]} deg" if k[0] == "linear" else f"bowl, {k[1]:g} mV at 100 um"
        cc = max(rs, key=lambda r: abs(r["cc"]))["cc"]
        sbs = max(rs, key=lambda r: abs(r["sbs"]))["sbs"]
        n = {v: sum(r["verdict"] == v for r in rs) for v in ("PASS", "FAIL", "not compared")}
        md.append(f"| {where} | {fmt(cc)} | {fmt(sbs)} | {n['PASS']} | {n['FAIL']} | {n['not compared']} |")
    md += ["", "## Second simulation", "",
           f"ngspice on each cell's extracted netlist at {sim['corner']} (benches gradient_cc and "
           f"gradient_sbs of signoff/trimdac.toml), a linear gradient at {sim['angle']:g} deg: each "
           "unit's delvto raised by the model's shift (read back after the alter in the same run); "
           "the simulated DNL is the DNL with the shifts minus the DNL as drawn, at each code. "
           f"Tolerance: {SIM_REL_TOL:g} of the model's largest |DNL| plus {SIM_ABS_TOL_LSB:g} LSB, at "
           f"every code; the model's largest |DNL| must be at least {SIM_RESOLUTION:g} x "
           f"{SIM_ABS_TOL_LSB:g} LSB. The common centroid is compared at a larger gradient: its DNL "
           "is of second order only.", "",
           "| placement | gradient (mV per 100 um) | model worst (LSB, code) | simulated worst (LSB, code) | as drawn, worst (LSB) | largest difference (LSB, code) | tolerance (LSB) | verdict |",
           "|---|---|---|---|---|---|---|---|"]
    for c in sorted(compares, key=lambda c: c["placement"]):
        md.append(f"| {PLACEMENT_NAME[c['placement']]} | {c['g']:g} | {fmt(c['model_worst'])} ({c['model_code']}) | "
                  f"{fmt(c['sim_worst'])} ({c['sim_code']}) | {fmt(c['drawn_worst'])} | "
                  f"{fmt(c['largest_difference'])} ({c['difference_code']}) | {fmt(c['tolerance'])[1:]} | {c['verdict']} |")
    svg_name = pathlib.Path(args.svg).name
    pl = model["plot"]
    dotted = [PLACEMENT_NAME[c["placement"]] for c in compares if c["g"] == pl["g"]]
    md += ["", "## DNL against code", "",
           f"![DNL against code, both placements, {pl['g']:g} mV per 100 um at {pl['angle']:g} deg, "
           f"{pl['corner']}]({svg_name})", "",
           f"{svg_name}: the model's DNL of both placements at {pl['g']:g} mV per 100 um along "
           f"{pl['angle']:g} deg, gm/Id {gm[pl['corner']]:.3f} /V ({pl['corner']}); circles: the "
           f"simulated DNL change of {', '.join(dotted) or 'no placement'} at that gradient; same run.", ""]
    title = (f"DNL, {pl['g']:g} mV per 100 um at {pl['angle']:g} deg, {pl['corner']}; "
             f"commit {commit}")
    pathlib.Path(args.md).write_text("\n".join(md))
    pathlib.Path(args.svg).write_text(
        f"<!-- Generated by tools/gradient.py report (make gradient-doc), commit {commit}; do not edit. -->\n"
        + svg_plot(model, compares, title))
    print(f"gradient report: {args.md}, {args.svg} ({'FAIL' if failed else 'PASS'})")
    return 1 if failed else 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="gradient.py", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    m = sub.add_parser("model", help="the model on both extracted layouts, and the rule")
    m.add_argument("--cc", required=True, help="flat extraction of the common-centroid block")
    m.add_argument("--sbs", required=True, help="flat extraction of the side-by-side block")
    m.add_argument("--unit-runs", required=True, help="run folders of the unit bench, one per corner")
    m.add_argument("--limits", required=True, help="the limits file whose [[corner]] names are read")
    m.add_argument("--gate", default="ibias")
    m.add_argument("--bits", type=int, default=6)
    m.add_argument("--g", default="0.5,1,2,5", help="linear gradients, mV per 100 um")
    m.add_argument("--bowl", default="1", help="bowls, mV at 100 um from the centre")
    m.add_argument("--sim-g", type=float, default=1.0,
                   help="the second simulation's gradient for the side by side, mV per 100 um")
    m.add_argument("--sim-g-cc", type=float, default=5.0,
                   help="the same for the common centroid, whose DNL is second order only")
    m.add_argument("--sim-angle", type=float, default=0.0)
    m.add_argument("--sim-corner", default="tt")
    m.add_argument("--out", required=True, help="folder of model.json")
    s = sub.add_parser("sim", help="the bench command: both code sweeps in ngspice")
    s.add_argument("--model", required=True)
    s.add_argument("--placement", required=True, choices=("cc", "sbs"))
    s.add_argument("--cell", required=True)
    s.add_argument("--sizes", default="blocks/trimdac/sizes.tcl")
    c = sub.add_parser("compare", help="the simulated DNL against the model's")
    c.add_argument("--model", required=True)
    c.add_argument("--placement", required=True, choices=("cc", "sbs"))
    c.add_argument("--run", required=True, help="the bench's run folder")
    c.add_argument("--out", help="write the comparison here (JSON)")
    r = sub.add_parser("report", help="the study's page and its plot")
    r.add_argument("--model", required=True)
    r.add_argument("--compare", required=True, nargs=2, help="the two comparisons (JSON)")
    r.add_argument("--md", required=True)
    r.add_argument("--svg", required=True)
    r.add_argument("--commit", help="the commit of the run (default: git's HEAD)")
    r.add_argument("--date", help="the date of the run (default: now, UTC)")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "model":
            if args.bits < 1:
                raise CannotRun(f"--bits {args.bits}: at least 1")
            for opt in ("sim_g", "sim_g_cc", "sim_angle"):
                floats(repr(getattr(args, opt)), "--" + opt.replace("_", "-"))
        return {"model": cmd_model, "sim": cmd_sim, "compare": cmd_compare,
                "report": cmd_report}[args.cmd](args)
    except CannotRun as e:
        print(f"gradient: {e}: FAIL", file=sys.stderr)
        return 2
    except (OverflowError, ZeroDivisionError) as e:
        print(f"gradient: the model's arithmetic failed ({e}): FAIL", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
