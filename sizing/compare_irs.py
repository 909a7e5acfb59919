#!/usr/bin/env python3
"""The sizing's predictions at one corner against a simulation of an irs_amp netlist.

    python3 sizing/compare_irs.py NETLIST [NETLIST ...] --flavor proto|block [--set NAME=VALUE ...]
            [--fits build/sizing/fits.json] [--corner tt] [--samples 300] [--jobs 2]
            [--rundir build/sizing/compare] [--out build/sizing/compare.json]

NETLIST: the files that define the amplifier's subcircuit (included in that order). FLAVOR
names its top subcircuit, its pins and how to find the input pairs' devices (below). --set
overrides a size where the netlist differs from sizes.tcl (e.g. the prototype's rs_l).

Runs: one nominal run (operating point at VCM 1.80 V, d = 0; an AC sweep with 2 pF on each
output; VCM ramped from 0.8 V to VDD - 0.05 V in 1 ms with the pairs' and a level-shifter
sink's currents) and SAMPLES mismatch runs (seeds 1 to SAMPLES, none for 0; Vod at d = 0 and
10 mV: gain and input-referred offset), two at a time (--jobs). Figures: gm of one device of
each input pair, the supply current, the gain error at d = 10 mV (the netlist has no wiring,
so the prediction leaves out the wiring allocation), the turn-off VCM of each pair (its two devices' current
10 % below its value at 1.80 V), the bandwidth, sigma(gain), sigma(Vos1 - Vos2).

A figure passes when simulated / predicted lies within 1/1.5 to 1.5 (a voltage: within
0.1 V), so that a factor of 2 fails. Exit 0 PASS, 1 FAIL, 2 cannot run (a missing or garbled
netlist, fit table or run).
"""

import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import fit  # noqa: E402
import irs  # noqa: E402
import kit  # noqa: E402
import size_irs  # noqa: E402
from kit import CannotRun  # noqa: E402

RATIO = 1.5
VOLT = 0.1
D_STEP = 0.01
VCM_RAMP = (0.8, 1e-3)    # V and s: the VCM ramp's start (to VDD - 0.05 V) and duration
# top subcircuit, its pins in order, and each probe: (subcircuit holding the device line,
# {terminal (0 drain, 1 gate): net}); a library primitive's side A is its line with gate GA. LINES: fingers of one netlist line for the offset's netlist view (irs.offset).
FLAVORS = {
    "proto": {"top": "amp", "pins": ["y1", "y2", "outp", "outn", "vdd", "vss"],
              "probes": {"npair_a": ("ccii", {0: "a1", 1: "y"}), "npair_b": ("ccii", {0: "a2", 1: "x"}),
                         "ppair_a": ("ccii", {0: "b1", 1: "yl"}), "ppair_b": ("ccii", {0: "b2", 1: "xl"}),
                         "ls_sink": ("ccii", {0: "yl", 1: "nref"})},
              "lines": {"npair": 8, "ppair": 8, "pmir": 2, "nmir": 2, "nbot": 2, "tpair": 4, "tload": 2}},
    "block": {"top": "irs_amp", "pins": ["y1", "y2", "outp", "outn", "iout_p", "iout_n", "vdd", "vss"],
              "probes": {"npair_a": ("irs_npair", {1: "ga"}), "npair_b": ("irs_npair", {1: "gb"}),
                         "ppair_a": ("irs_ppair", {1: "ga"}), "ppair_b": ("irs_ppair", {1: "gb"}),
                         "ls_sink": ("irs_nmir", {0: "d2"})},
              "lines": {}},
}


# The offset's view that a flavor's netlist simulates (irs.offset gives (layout, netlist)):
# the library's primitive lines carry mult = m, so each finger draws its own mismatch as in
# the layout; the prototype's lines carry m alone, one draw per line.
VIEW = {"block": (0, "layout"), "proto": (1, "netlist")}


def read_netlist(paths):
    """{subckt: (pins, [device or instance lines as token lists])}, names lowercased."""
    subs, cur = {}, None
    for path in paths:
        text = kit.read_text(path)
        text = re.sub(r"\n\+", " ", text)
        for line in text.splitlines():
            tok = line.split()
            if not tok or tok[0].startswith("*"):
                continue
            head = tok[0].lower()
            if head == ".subckt":
                if len(tok) < 2:
                    raise CannotRun(f"{path}: a .subckt without a name")
                cur = tok[1].lower()
                subs[cur] = ([t.lower() for t in tok[2:] if "=" not in t], [])
            elif head == ".ends":
                cur = None
            elif cur and head.startswith("x"):
                subs[cur][1].append([t.lower() for t in tok])
    if not subs:
        raise CannotRun(f"{', '.join(paths)}: no .subckt")
    return subs


def find(subs, top, target, terms):
    """Instance path (list) to the first device line of subckt TARGET whose terminals hold
    the nets of TERMS {index: net}, searched depth first from TOP; and the line's model."""
    def walk(name, path):
        pins, lines = subs[name]
        for tok in lines:
            nodes = [t for t in tok[1:] if "=" not in t]
            if name == target and len(nodes) >= 5 and nodes[4].startswith("sky130_fd_pr__") \
                    and all(nodes[k] == v for k, v in terms.items()):
                return path + [tok[0]], nodes[4]
            if nodes and nodes[-1] in subs:
                hit = walk(nodes[-1], path + [tok[0]])
                if hit:
                    return hit
        return None
    if top not in subs:
        raise CannotRun(f"the netlist has no subcircuit {top}")
    hit = walk(top, [])
    if not hit:
        raise CannotRun(f"no device of {target} with terminals {terms} under {top}")
    return hit


def probe(path, model):
    return f"@m.xdut.{'.'.join(path)}.m{model}"


def bench(flavor, netlists):
    """The bench text after the header: the netlists, sources and the DUT."""
    fl = FLAVORS[flavor]
    pins = {"y1": "y1", "y2": "y2", "outp": "outp", "outn": "outn", "iout_p": "iout_p", "iout_n": "iout_n",
            "vdd": "vdd", "vss": "0"}
    lines = [f".include {os.path.abspath(p)}" for p in netlists]
    lines += ["VDD vdd 0 {vdd}", "VCM vcm 0 1.8", "VD dn 0 0 ac 1", "E1 y1 vcm dn 0 0.5", "E2 y2 vcm dn 0 -0.5",
              f"XDUT {' '.join(pins[p] for p in fl['pins'])} {fl['top']}", "CL1 outp 0 2p", "CL2 outn 0 2p"]
    if "iout_p" in fl["pins"]:
        lines += ["ITP iout_p 0 0", "ITN iout_n 0 0"]
    return "\n".join(lines) + "\n"


def nominal_deck(corner, pdk_root, flavor, netlists, probes, prefix):
    """Operating point and AC at VCM 1.80 V, then VCM ramped from VCM_RAMP[0] to VDD - 0.05 V
    in VCM_RAMP[1] s (a transient slow against the loops: the DC sweep needs gmin stepping at
    every point), the pairs' currents written to PREFIX_vcm.txt."""
    ids = " ".join(f"{p}[id]" for p in probes.values())
    ctl = [".control", "save all " + ids, "op", "print i(VDD)"]
    for name, p in probes.items():
        ctl.append(f"print {p}[gm] {p}[id]")
    ctl += [f"dc VD 0 {D_STEP} {D_STEP}", "let vod = v(outp) - v(outn)", f"let gain_nominal = (vod[1] - vod[0]) / {D_STEP}",
            "print gain_nominal", "ac dec 100 1k 1g", "let h = vdb(outp, outn)", "let h0 = h[0]", "meas ac bw_hz when h=h0-3 fall=1",
            f"alter @VCM[pwl] = [ 0 {VCM_RAMP[0]} {VCM_RAMP[1]:g} {corner['vdd'] - 0.05:.2f} ]",
            f"tran {VCM_RAMP[1] / 500:g} {VCM_RAMP[1]:g}", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            f"wrdata {prefix}_vcm.txt v(vcm) {ids}", ".endc", ".end"]
    return f"* sizing comparison, nominal, {corner['name']}\n" + kit.header(corner, pdk_root) \
        + bench(flavor, netlists) + "\n".join(ctl) + "\n"


def sample_deck(corner, pdk_root, flavor, netlists, seed):
    ctl = [".control", f"dc VD 0 {D_STEP} {D_STEP}", "let vod = v(outp) - v(outn)", "print vod[0] vod[1]", ".endc", ".end"]
    return f"* sizing comparison, mismatch sample {seed}, {corner['name']}\n" + kit.header(corner, pdk_root, seed) \
        + bench(flavor, netlists) + "\n".join(ctl) + "\n"


def value(log, name, where):
    m = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    try:
        return float(m[1])
    except (TypeError, ValueError):
        raise CannotRun(f"{where}: no '{name} = number' in the log") from None


def turnoff(vcm, cur, at=1.8, frac=0.9, rising=True):
    """The VCM nearest AT, on the low side (RISING: current grows with VCM) or the high side,
    where CUR falls below FRAC times its value at AT, linear between points; None when it
    does not fall within the sweep."""
    k0 = int(np.argmin(abs(vcm - at)))
    ref = frac * cur[k0]
    rng = range(k0, 0, -1) if rising else range(k0, len(vcm) - 1)
    for k in rng:
        j = k - 1 if rising else k + 1
        if cur[j] < ref <= cur[k]:
            return float(vcm[k] + (vcm[j] - vcm[k]) * (cur[k] - ref) / (cur[k] - cur[j]))
    return None


def run_deck(text, rundir, name):
    path = os.path.join(rundir, name + ".sp")
    with open(path, "w", encoding="utf-8") as f:
        f.write(text)
    t = time.time()
    log = fit.run_ngspice(path, rundir)
    return log, time.time() - t


def main(argv=None):
    ap = argparse.ArgumentParser(prog="compare_irs.py", description=__doc__.splitlines()[0])
    ap.add_argument("netlist", nargs="+")
    ap.add_argument("--flavor", choices=sorted(FLAVORS), required=True)
    ap.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    ap.add_argument("--fits", default=size_irs.FITS)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--samples", type=int, default=300)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--rundir", default="build/sizing/compare")
    ap.add_argument("--out", default=size_irs.COMPARE)
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT") or "/opt/pdk")
    args = ap.parse_args(argv)
    try:
        return compare(args)
    except CannotRun as e:
        print(f"compare: cannot run: {e}: FAIL", file=sys.stderr)
        return 2


def predicted(args):
    table = size_irs.read_fits(args.fits)
    corners = {c["name"]: c for c in table["corners"]}
    if args.corner not in corners:
        raise CannotRun(f"the fit table has no corner {args.corner}")
    computed, _, _ = irs.design(size_irs.design_corner(table, size_irs.choices()), table["kit"])
    sz = irs.sizes_dict(computed)
    for item in args.set:
        name, _, text = item.partition("=")
        if name not in sz:
            raise CannotRun(f"--set {item}: no size {name}")
        try:
            sz[name] = float(text)
        except ValueError:
            raise CannotRun(f"--set {item}: {text} is not a number") from None
    corner = corners[args.corner]
    fig = irs.Corner(corner, table["fits"][args.corner], sz, table["kit"]).figures(
        noise=False, lines=FLAVORS[args.flavor]["lines"])
    return corner, sz, fig


def compare(args):
    corner, sz, fig = predicted(args)
    if args.samples == 1 or args.samples < 0:
        raise CannotRun("--samples must be 0 (no mismatch runs) or 2 or more")
    os.makedirs(args.rundir, exist_ok=True)
    subs = read_netlist(args.netlist)
    fl = FLAVORS[args.flavor]
    probes = {}
    for name, (target, terms) in fl["probes"].items():
        path, model = find(subs, fl["top"], target, terms)
        probes[name] = probe(path, model)
    prefix = f"{corner['name']}_nominal"
    log, secs = run_deck(nominal_deck(corner, args.pdk_root, args.flavor, args.netlist, probes, prefix),
                         args.rundir, prefix)
    where = os.path.join(args.rundir, prefix + ".sp")
    sim = {"idd": -value(log, "i(vdd)", where), "gm_n": value(log, f"{probes['npair_a']}[gm]", where),
           "gm_p": value(log, f"{probes['ppair_a']}[gm]", where), "bw": value(log, "bw_hz", where),
           "gain": value(log, "gain_nominal", where)}
    data = fit.read_wrdata(os.path.join(args.rundir, prefix + "_vcm.txt"), 1 + len(probes), None)
    vcm = data[:, 1]
    cur = {n: np.abs(data[:, k + 2]) for k, n in enumerate(probes)}
    sim["vcm_off_n"] = turnoff(vcm, cur["npair_a"] + cur["npair_b"], rising=True)
    sim["vcm_off_p"] = turnoff(vcm, cur["ppair_a"] + cur["ppair_b"], rising=False)
    sim["vcm_min_ls"] = turnoff(vcm, cur["ls_sink"], rising=True)
    ends = {"vcm_off_n": float(vcm[0]), "vcm_off_p": float(vcm[-1]), "vcm_min_ls": float(vcm[0])}

    def one(seed):
        name = f"{corner['name']}_s{seed}"
        lg, sec = run_deck(sample_deck(corner, args.pdk_root, args.flavor, args.netlist, seed), args.rundir, name)
        wh = os.path.join(args.rundir, name + ".sp")
        v0, v1 = value(lg, "vod[0]", wh), value(lg, "vod[1]", wh)
        g = (v1 - v0) / D_STEP
        return g, v0 / g, sec

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        res = list(pool.map(one, range(1, args.samples + 1)))
    gains = np.array([r[0] for r in res])
    vos = np.array([r[1] for r in res])
    rows = [("gm of one NMOS pair device", "uS", 1e6 * fig["gm_n"], 1e6 * sim["gm_n"], None),
            ("gm of one PMOS pair device", "uS", 1e6 * fig["gm_p"], 1e6 * sim["gm_p"], None),
            ("supply current, VCM 1.80 V, d = 0", "uA", 1e6 * fig["idd"], 1e6 * sim["idd"], None),
            ("NMOS pair turn-off VCM", "V", fig["vcm_off_n"], sim["vcm_off_n"], "vcm_off_n"),
            ("PMOS pair turn-off VCM", "V", fig["vcm_off_p"], sim["vcm_off_p"], "vcm_off_p"),
            ("level-shifter sink leaves saturation, VCM", "V", fig["vcm_min_ls"], sim["vcm_min_ls"], "vcm_min_ls"),
            ("bandwidth into 2 pF, VCM 1.80 V", "MHz", 1e-6 * fig["bw"], 1e-6 * sim["bw"], None),
            ("gain error (20 - gain)/20, d = 10 mV, wiring allocation left out", "%",
             100 * (fig["err_total"] - fig["err_wire"]), 100 * (1 - sim["gain"] / irs.GAIN), None)]
    if args.samples:
        rows += [(f"sigma(gain), {args.samples} samples", "%", 100 * fig["sigma_gain"],
                  100 * float(gains.std(ddof=1) / gains.mean()), None),
                 (f"sigma(Vos1 - Vos2), {VIEW[args.flavor][1]} view, {args.samples} samples", "mV",
                  1e3 * fig["offset_sigma"][VIEW[args.flavor][0]], 1e3 * float(vos.std(ddof=1)), None)]
    out, failed = [], 0
    for what, unit, p, s, volt in rows:
        if volt is None:
            r = s / p if p else float("inf")
            ok, text = 1 / RATIO <= r <= RATIO, f"ratio {r:.3f}, bound 1/{RATIO} to {RATIO}"
        elif s is None:
            # the pair did not turn off within the ramp: the prediction must lie past its end
            end = ends[volt]
            low = volt != "vcm_off_p"
            ok = p <= end + VOLT if low else p >= end - VOLT
            s, text = end, f"{'below the ramp start' if low else 'beyond the ramp end'} {end:.2f} V, bound {VOLT} V"
        else:
            ok, text = abs(s - p) <= VOLT, f"difference {s - p:+.3f} V, bound {VOLT} V"
        failed += not ok
        out.append({"figure": what, "unit": unit, "predicted": p, "simulated": s, "test": text, "ok": ok})
        print(f"compare: {what}: predicted {p:.4g} {unit}, simulated {s:.4g} {unit}, {text}: {'PASS' if ok else 'FAIL'}")
    result = {"generated": f"by sizing/compare_irs.py at commit {size_irs.commit()}",
              "netlist": args.netlist, "flavor": args.flavor, "set": args.set, "corner": corner["name"],
              "samples": args.samples, "rows": out, "runs": 1 + args.samples,
              "seconds_nominal": round(secs, 2)}
    if args.samples:
        result.update(seconds_per_sample=round(float(np.mean([r[2] for r in res])), 2), gain_mean=float(gains.mean()),
                      gain_min=float(gains.min()), gain_max=float(gains.max()), offset_mean_uv=1e6 * float(vos.mean()))
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w", encoding="utf-8") as f:
        json.dump(result, f, indent=1)
    print(f"compare: {len(out)} figures at {corner['name']}, {failed} failed: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
