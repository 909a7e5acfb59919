#!/usr/bin/env python3
"""The sizing of irs_amp: fits of the kit's thick-oxide devices, the thesis's square-law and
constant-gm equations ("Inherent Resistance Current Sensing", section 4.3.3, eq. 4-2 to 4-5)
and the design's budgets; writes blocks/irs_amp/sizes.tcl and doc/sizing.md.

    python3 sizing/size_irs.py fit   [--out build/sizing/fits.json]   ngspice fits at 7 corners
    python3 sizing/size_irs.py size  [--fits build/sizing/fits.json]  equations, sizes.tcl, doc
    python3 sizing/size_irs.py all                                    fit, then size
    python3 sizing/size_irs.py judge FIGURES.json                     the checks of a figures table

Exit 0 PASS: every check holds; 1 FAIL: a check fails (the files are still written);
2 FAIL, cannot run: a missing or garbled input (limits file, kit file, fit table, figures table)
or a simulation that failed.
"""

import argparse
import json
import math
import os
import subprocess
import sys
import time
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import fit  # noqa: E402
import irs  # noqa: E402
import kit  # noqa: E402
from kit import CannotRun  # noqa: E402

ROOT = os.path.dirname(HERE)
LIMITS = "signoff/irs_amp.limits.toml"
FITS = "build/sizing/fits.json"
FIGURES = "build/sizing/figures.json"
COMPARE = "build/sizing/compare.json"
TCL = "blocks/irs_amp/sizes.tcl"
DOC = "doc/sizing.md"
FIT_FORMAT = "sicmatch sizing fits 1"
DESIGN_CORNER = "tt"   # the corner that the computed sizes are set at


def commit():
    """The worktree's commit, with '+' when sizing/ has uncommitted changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "sizing"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+" if dirty else "")


def choices():
    """The sizes that are the design's choices; the computed ones None."""
    return irs.sizes_dict({n: None for n in irs.COMPUTED})


def kit_terms(pdk_root):
    mm = kit.mismatch_terms(pdk_root)
    ox = kit.oxide(pdk_root)
    return {"avt_n": mm["sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"][0],
            "avt_p": mm["sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"][0],
            "res_body": mm["sw_mm_sky130_fd_pr__res_high_po"][0],
            "res_head": mm["sw_mm_sky130_fd_pr__res_generic_po_head"][0],
            "cox": 3.9 * irs.EPS0 / ox["nfet"], "toxe_n": ox["nfet"], "toxe_p": ox["pfet"],
            "where": {k: v[1] for k, v in mm.items()}}


# --- fit --------------------------------------------------------------------------------

def cmd_fit(args):
    t0 = time.time()
    corners = kit.corners(args.limits)
    if args.corners:
        names = args.corners.split(",")
        unknown = sorted(set(names) - {c["name"] for c in corners})
        if unknown:
            raise CannotRun(f"--corners: {', '.join(unknown)} not in {args.limits}")
        corners = [c for c in corners if c["name"] in names]
    if DESIGN_CORNER not in [c["name"] for c in corners]:
        raise CannotRun(f"the fit needs corner {DESIGN_CORNER}, where the computed sizes are set")
    kitc = kit_terms(args.pdk_root)
    sz = choices()
    roles = irs.fit_roles(sz)
    fits, runs = {}, 0
    for c in corners:
        fits[c["name"]] = fit.fit_corner(c, args.pdk_root, args.rundir, roles)
        runs += 3
    ctt = next(c for c in corners if c["name"] == DESIGN_CORNER)
    computed, _, _ = irs.design(irs.Corner(ctt, fits[DESIGN_CORNER], sz, kitc), kitc)
    szc = irs.sizes_dict(computed)
    for c in corners:
        cc = irs.Corner(c, fits[c["name"]], szc, kitc)
        cur = irs.currents(szc, cc.bias_current(cc.r_unit("0p35", szc["rs_l"])))
        fits[c["name"]]["noise"] = fit.noise_corner(c, args.pdk_root, args.rundir, irs.noise_devices(szc, cur))
        runs += 1
    table = {"generated": f"by sizing/size_irs.py fit at commit {commit()}, kit {args.pdk_root}, limits {args.limits}",
             "format": FIT_FORMAT,
             "corners": corners, "kit": kitc, "fits": fits, "runs": runs, "seconds": round(time.time() - t0, 1)}
    write_json(args.out, table)
    print(f"sizing fit: {runs} ngspice runs at {len(corners)} corners in {table['seconds']} s: {args.out}")
    return 0


def rounded(x):
    """X with every float rounded to 7 significant digits (the table as written is the one
    that `size` reads)."""
    if isinstance(x, float):
        return float(f"{x:.7g}")
    if isinstance(x, dict):
        return {k: rounded(v) for k, v in x.items()}
    if isinstance(x, list):
        return [rounded(v) for v in x]
    return x


def write_json(path, data):
    """DATA (a dict whose first key is 'generated') as compact JSON on one line, floats to 7
    significant digits: the first line says what generated it."""
    if next(iter(data)) != "generated":
        raise CannotRun(f"{path}: the table's first key is not 'generated'")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w", encoding="utf-8") as f:
        f.write(json.dumps(rounded(data), separators=(",", ":")) + "\n")


def read_fits(path):
    try:
        with open(path, encoding="utf-8") as f:
            table = json.load(f)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise CannotRun(f"fit table {path}: {e}") from None
    if not isinstance(table, dict) or table.get("format") != FIT_FORMAT:
        raise CannotRun(f"fit table {path}: not a '{FIT_FORMAT}' table")
    try:
        corners, kitc, fits = table["corners"], table["kit"], table["fits"]
        for c in corners:
            f = fits[c["name"]]
            for kind in ("nfet", "pfet"):
                for role, p in f[kind].items():
                    for key in ("vth0", "n", "kp", "lambda", "gamma", "phi2"):
                        if not isinstance(p[key], (int, float)) or not math.isfinite(p[key]):
                            raise CannotRun(f"fit table {path}: {c['name']} {role} {key} = {p[key]!r} is not a number")
                    if not (p["kp"] > 0 and p["n"] >= 1 and p["phi2"] > 0 and p["lambda"] >= 0):
                        raise CannotRun(f"fit table {path}: {c['name']} {role} has a parameter out of its range")
            for key in ("ut", "res", "mim", "noise"):
                if key not in f:
                    raise CannotRun(f"fit table {path}: corner {c['name']} lacks '{key}'")
        for key in ("avt_n", "avt_p", "res_body", "res_head", "cox"):
            if not (isinstance(kitc[key], (int, float)) and kitc[key] > 0):
                raise CannotRun(f"fit table {path}: kit term {key} = {kitc[key]!r} is not a positive number")
    except (KeyError, TypeError) as e:
        raise CannotRun(f"fit table {path}: lacks {e}") from None
    return table


# --- size -------------------------------------------------------------------------------

def evaluate(table):
    """(computed sizes, R1 table rows, notes, {corner: figures}, overall figures)."""
    corners, kitc, fits = table["corners"], table["kit"], table["fits"]
    computed, rows, notes = irs.design(design_corner(table, choices()), kitc)
    sz = irs.sizes_dict(computed)
    per = {}
    for c in corners:
        per[c["name"]] = irs.Corner(c, fits[c["name"]], sz, kitc).figures()
    t = per[DESIGN_CORNER]
    # trim step (plan, section 3): the range covers 3.3 sigma of the worst corner
    worst_c = max(per, key=lambda k: per[k]["offset_sigma"][0])
    sigma_os = per[worst_c]["offset_sigma"][0]
    step = math.ceil(irs.TRIM_COVER_SIGMA * sigma_os / irs.TRIM_HALF_STEPS / 10e-6) * 10e-6
    overall = {"sigma_gain_pct": 100 * t["sigma_gain"], "sigma_gain_res_pct": 100 * t["sigma_gain_res"],
               "sigma_gain_k_pct": 100 * t["sigma_gain_k"], "gain_tt": t["gain"],
               "offset_sigma_worst_uv": 1e6 * sigma_os, "offset_sigma_corner": worst_c,
               "trim_step_uv": 1e6 * step, "trim_range_mv": 1e3 * step * irs.TRIM_HALF_STEPS,
               "residual_uv": 1e6 * step * (1 + irs.TRIM_DNL_MAX) / 2, "iu_na": 1e9 * step / t["r1_ohm"]}
    return computed, rows, notes, per, overall


def design_corner(table, sz):
    """The Corner of DESIGN_CORNER in the fit table TABLE with sizes SZ."""
    for c in table["corners"]:
        if c["name"] == DESIGN_CORNER:
            return irs.Corner(c, table["fits"][c["name"]], sz, table["kit"])
    raise CannotRun(f"the fit table has no corner {DESIGN_CORNER}")


def figures_table(per, overall):
    """The judged figures: the table that `judge` reads."""
    return {"corners": {k: {"idd_ua": 1e6 * v["idd"], "vcm_off_n": v["vcm_off_n"], "vcm_off_p": v["vcm_off_p"],
                            "vcm_min_ls": v["vcm_min_ls"], "gain": v["gain"], "bw_mhz": 1e-6 * v["bw"]}
                        for k, v in per.items()},
            "sigma_gain_pct": overall["sigma_gain_pct"], "gain_tt": overall["gain_tt"],
            "residual_uv": overall["residual_uv"]}


# --- judge ------------------------------------------------------------------------------

def limit_rows(limits_path):
    try:
        with open(limits_path, "rb") as f:
            specs = {s["name"]: s for s in tomllib.load(f).get("spec", [])}
        return {"gain_lo": float(specs["gain_lo"]["min"]), "gain_hi": float(specs["gain_hi"]["max"]),
                "idd": float(specs["idd"]["max"]), "bw": float(specs["bw"]["min"])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as e:
        raise CannotRun(f"{limits_path}: no gain_lo, gain_hi, idd or bw limit ({e})") from None


def worst(corners, key, pick):
    """(corner, value) of the greatest (pick 'max') or least ('min') KEY; the first on a tie."""
    best = None
    for name, row in corners.items():
        v = row[key]
        if best is None or (v > best[1] if pick == "max" else v < best[1]):
            best = (name, v)
    return best


def judge(fig, lim):
    """[(check, line, ok)] of the figures table FIG against the limits LIM."""
    try:
        corners = fig["corners"]
        if not isinstance(corners, dict) or not corners:
            raise CannotRun("figures table: no corners")
        for name, row in corners.items():
            for key in ("idd_ua", "vcm_off_n", "vcm_off_p", "vcm_min_ls", "gain", "bw_mhz"):
                if not isinstance(row[key], (int, float)) or not math.isfinite(row[key]):
                    raise CannotRun(f"figures table: {name} {key} = {row[key]!r} is not a number")
        for key in ("sigma_gain_pct", "gain_tt", "residual_uv"):
            if not isinstance(fig[key], (int, float)) or not math.isfinite(fig[key]):
                raise CannotRun(f"figures table: {key} = {fig[key]!r} is not a number")
    except (KeyError, TypeError) as e:
        raise CannotRun(f"figures table: lacks {e}") from None
    n = len(corners)
    out = []
    s = fig["sigma_gain_pct"]
    out.append(("sigma_gain", f"sigma(gain) {s:.3f} % at tt, limit {irs.SIGMA_GAIN_MAX} % (DR-1)", s <= irs.SIGMA_GAIN_MAX))
    g, lo, hi = fig["gain_tt"], fig["gain_tt"] * (1 - 3 * s / 100), fig["gain_tt"] * (1 + 3 * s / 100)
    out.append(("gain_mc", f"gain at tt {g:.3f}, +-3 sigma {lo:.3f} to {hi:.3f}, limits {lim['gain_lo']} to {lim['gain_hi']}",
                lim["gain_lo"] <= lo and hi <= lim["gain_hi"]))
    c, v = worst(corners, "gain", "min")
    out.append(("gain_lo", f"gain {v:.3f} at {c} (least of {n} corners), limit {lim['gain_lo']}", v >= lim["gain_lo"]))
    c, v = worst(corners, "gain", "max")
    out.append(("gain_hi", f"gain {v:.3f} at {c} (greatest of {n} corners), limit {lim['gain_hi']}", v <= lim["gain_hi"]))
    c, v = worst(corners, "vcm_off_n", "max")
    out.append(("turnoff_n", f"NMOS pair turns off at VCM {v:.3f} V at {c} (highest of {n} corners), below {VCM_TEXT[0]} V",
                v < irs.VCM_LO))
    c, v = worst(corners, "vcm_off_p", "min")
    out.append(("turnoff_p", f"PMOS pair turns off at VCM {v:.3f} V at {c} (lowest of {n} corners), above {VCM_TEXT[1]} V",
                v > irs.VCM_HI))
    c, v = worst(corners, "vcm_min_ls", "max")
    out.append(("ls_sink", f"level-shifter sinks leave saturation at VCM {v:.3f} V at {c} (highest of {n} corners), "
                f"below {VCM_TEXT[0]} V", v < irs.VCM_LO))
    c, v = worst(corners, "idd_ua", "max")
    out.append(("idd", f"idd {v:.1f} uA at {c} (greatest of {n} corners), limit {lim['idd']:g} uA", v <= lim["idd"]))
    c, v = worst(corners, "bw_mhz", "min")
    out.append(("bw", f"bw {v:.2f} MHz at {c} (least of {n} corners), limit {lim['bw']:g} MHz", v >= lim["bw"]))
    r = fig["residual_uv"]
    out.append(("residual", f"trim residual {r:.1f} uV, under {1e6 * irs.RESIDUAL_MAX:g} uV", r < 1e6 * irs.RESIDUAL_MAX))
    return out


VCM_TEXT = (f"{irs.VCM_LO:.2f}", f"{irs.VCM_HI:.2f}")


def print_checks(checks):
    failed = 0
    for name, line, ok in checks:
        print(f"sizing: {name}: {line}: {'PASS' if ok else 'FAIL'}")
        failed += not ok
    print(f"sizing: {len(checks)} checks, {failed} failed: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


def cmd_judge(args):
    try:
        with open(args.figures, encoding="utf-8") as f:
            fig = json.load(f)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise CannotRun(f"figures table {args.figures}: {e}") from None
    return print_checks(judge(fig, limit_rows(args.limits)))


def cmd_size(args):
    table = read_fits(args.fits)
    lim = limit_rows(args.limits)
    computed, rows, notes, per, overall = evaluate(table)
    fig = figures_table(per, overall)
    checks = judge(fig, lim)
    compare = []
    for path in filter(None, (args.compare or "").split(",")):
        if not os.path.isfile(path):
            continue
        try:
            with open(path, encoding="utf-8") as f:
                compare.append(json.load(f))
        except (OSError, json.JSONDecodeError) as e:
            raise CannotRun(f"comparison {path}: {e}") from None
    os.makedirs(os.path.dirname(os.path.abspath(args.figures)), exist_ok=True)
    with open(args.figures, "w", encoding="utf-8") as f:
        json.dump(fig, f, indent=1, sort_keys=True)
    if args.tcl:
        write_tcl(args.tcl, computed, args)
    if args.doc:
        import report
        report.write(args.doc, table, computed, rows, notes, per, overall, checks, lim, compare,
                     {"commit": commit(), "fits": args.fits, "tcl": args.tcl})
    return print_checks(checks)


def tcl_value(v):
    if isinstance(v, list):
        return "{" + " ".join(tcl_value(x) for x in v) + "}"
    if isinstance(v, float) and v.is_integer():
        return str(int(v))
    return f"{v:g}" if isinstance(v, float) else str(v)


def write_tcl(path, computed, args):
    sz = irs.sizes_dict(computed)
    lines = [f"# generated by sizing/size_irs.py size --fits {args.fits} (the fits of the 7 corners of "
             f"{args.limits}); do not edit",
             "# Sizes of irs_amp, one entry per quantity; the computed ones say so (doc/sizing.md gives the rule).",
             "namespace eval irs {}"]
    width = max(len(f"set irs::size({n}) {tcl_value(sz[n])}") for n, *_ in irs.SIZES)
    for name, _, unit, meaning in irs.SIZES:
        text = f"set irs::size({name}) {tcl_value(sz[name])}"
        note = f"{unit}, {meaning}" if unit else meaning
        if name in irs.COMPUTED:
            note += " (computed)"
        lines.append(f"{text:<{width}} ;# {note}")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w", encoding="utf-8") as f:
        f.write("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="size_irs.py", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--limits", default=LIMITS)
    common.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT") or "/opt/pdk")
    p_fit = sub.add_parser("fit", parents=[common])
    p_fit.add_argument("--out", default=FITS)
    p_fit.add_argument("--rundir", default="build/sizing/run")
    p_fit.add_argument("--corners", default="", help="a comma-separated subset of the limits file's corners")
    p_size = sub.add_parser("size", parents=[common])
    p_size.add_argument("--fits", default=FITS)
    p_size.add_argument("--figures", default=FIGURES)
    p_size.add_argument("--compare", default=COMPARE, help="comparison tables of compare_irs.py, comma-separated")
    p_size.add_argument("--tcl", default=TCL)
    p_size.add_argument("--doc", default=DOC)
    p_all = sub.add_parser("all", parents=[common])
    p_all.add_argument("--out", default=FITS)
    p_all.add_argument("--rundir", default="build/sizing/run")
    p_all.add_argument("--corners", default="")
    for a, d in (("--figures", FIGURES), ("--compare", COMPARE), ("--tcl", TCL), ("--doc", DOC)):
        p_all.add_argument(a, default=d)
    p_judge = sub.add_parser("judge", parents=[common])
    p_judge.add_argument("figures")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "fit":
            return cmd_fit(args)
        if args.cmd == "size":
            return cmd_size(args)
        if args.cmd == "judge":
            return cmd_judge(args)
        args.fits = args.out
        cmd_fit(args)
        return cmd_size(args)
    except CannotRun as e:
        print(f"sizing: cannot run: {e}: FAIL", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
