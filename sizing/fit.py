"""The fits: I-V sweeps of nfet_g5v0d10v5 and pfet_g5v0d10v5 at each (finger width, L) the
design uses, and the resistor and MIM units, in ngspice at each corner; the fit of each
transistor to the square law with channel-length modulation, joined to weak inversion.

One ngspice run per corner and kind (nfet, pfet, rescap); the sweeps are inside the run.

The transistor model (all regions; EKV's interpolation, Enz and Vittoz):
    Id = Ispec F(vf) (1 + lambda Vds),  F(v) = ln(1 + exp(v / (2 n Ut)))^2,
    vf = Vgs - Vth(Vsb),  Ispec = 2 n^2 K' (W/L) Ut^2,
    Vth(Vsb) = Vth0 + gamma (sqrt(phi2 + Vsb) - sqrt(phi2)).
In strong inversion it is the square law of the thesis's eq. 4-2 and 4-3,
Id = K'/2 (W/L) (Vgs - Vth)^2 (1 + lambda Vds), K' = mu Cox; in weak inversion
Id ~ exp(Vgs / (n Ut)).

Each device role is fitted near the current density it runs at in the design (nominal bias):
Vth0, n and K' together to the saturated transfer curve (Vds = 1.6 V, Vsb = 0, 5 mV steps)
over 1/10 to 10 times that density (least squares on ln Id); gamma and phi2 from the
threshold refitted at Vsb 0, 0.5, 1.0, 1.5, 2.0 V (n and K' held). lambda comes from the
grid of Vgs (10 mV steps) x Vds (25 mV steps) at the design density, between Vds 0.8 and
2.4 V. The fit's error is stated over 1/3 to 3 times the density (the corners' spread of the
bias current). A role with no design density (a device with its gate at a rail) is fitted
over 1 nA to 50 uA per square, and its current at |Vgs| = VDD, |Vds| = 2.4 V is read off the
grid. For the tails and sinks (OUTPUT_ROLES) the grid's output characteristic
Id(Vds) / Id(1.6 V), Vds 25 mV to 1.6 V, is kept at 1/4 to 4 times the design density: where a
device leaves saturation is read off the simulation, not the model.
"""

import math
import os
import subprocess

import numpy as np
from scipy.optimize import least_squares

from kit import CannotRun, header

K_B, Q_E = 1.380649e-23, 1.602176634e-19
VG_STEP, VG_MAX = 0.005, 3.6
VG_GRID, VD_GRID, VD_MAX = 0.01, 0.025, 2.4   # V, the grid's steps and its last Vds
VDS_FIT = 1.6                  # V, the transfer curve that Vth0, n, K' are fitted on
VDS_LAMBDA = (0.8, 2.4)        # V, the drain voltages that lambda is read between
VSB = (0.0, 0.5, 1.0, 1.5, 2.0)
OUTPUT_ROLES = ("nmir", "pmir")
OUTPUT_SPAN = (0.25, 0.5, 1.0, 2.0, 4.0)
EDGE_LOST = 0.1                # a device leaves saturation where it has lost 10 % of Id(1.6 V)
WINDOW = (1e-9, 50e-6)         # A per square, the widest fit window
SPAN_FIT, SPAN_CHECK = 10.0, 3.0  # the fit window and the stated error window around the density
# resistor and capacitor units measured per corner: name -> (kit device, l or side in um)
RES_UNITS = {"0p35_l10": ("res_high_po_0p35", 10.0), "0p35_l50": ("res_high_po_0p35", 50.0),
             "1p41_l40": ("res_high_po_1p41", 40.0), "1p41_l90": ("res_high_po_1p41", 90.0)}
MIM_UNITS = {"mim_5": 5.0, "mim_10": 10.0, "mim_20": 20.0}


def ut(temp_c):
    return K_B * (temp_c + 273.15) / Q_E


def dev_key(w, l):
    return f"{w:g}x{l:g}"


# --- decks ----------------------------------------------------------------------------

def mos_deck(corner, pdk_root, kind, devices, prefix):
    """Deck of one corner and kind ('nfet' or 'pfet'): every (w, l) of DEVICES from a shared
    gate, drain and body, each through its own 0 V source; the grid of Vgs x Vds, then one
    transfer sweep at Vds = 1.6 V per source-body voltage. Writes PREFIX_grid.txt and
    PREFIX_vsbK.txt (ngspice wrdata, one scale column)."""
    s = -1 if kind == "pfet" else 1
    lines = [f"* sizing fit: {kind}_g5v0d10v5 sweeps, corner {corner['name']}", header(corner, pdk_root),
             "VG g 0 0", f"VD d 0 {s * VDS_FIT:g}", "VB b 0 0"]
    for i, (w, l) in enumerate(devices):
        lines += [f"VM{i} d d{i} 0", f"XM{i} d{i} g 0 b sky130_fd_pr__{kind}_g5v0d10v5 W={w:g} L={l:g} nf=1 m=1"]
    vecs = " ".join(f"i(VM{i})" for i in range(len(devices)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"dc VG 0 {s * VG_MAX:g} {s * VG_GRID:g} VD {s * VD_GRID:g} {s * VD_MAX:g} {s * VD_GRID:g}",
              f"wrdata {prefix}_grid.txt {vecs}", f"alter VD dc={s * VDS_FIT:g}"]
    for k, vsb in enumerate(VSB):
        lines += [f"alter VB dc={-s * vsb:g}", f"dc VG 0 {s * VG_MAX:g} {s * VG_STEP:g}",
                  f"wrdata {prefix}_vsb{k}.txt {vecs}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def rescap_deck(corner, pdk_root):
    """Deck of one corner: each resistor unit of RES_UNITS at 1 V (its head and body
    resistance printed), each square MIM unit of MIM_UNITS by its AC current at 1 MHz."""
    lines = [f"* sizing fit: res_high_po and cap_mim_m3_1 units, corner {corner['name']}", header(corner, pdk_root),
             "VR r 0 1"]
    for name, (dev, l) in RES_UNITS.items():
        lines.append(f"X{name} r 0 0 sky130_fd_pr__{dev} l={l:g}")
    for name, side in MIM_UNITS.items():
        lines += [f"V{name} c_{name} 0 dc 0 ac 1", f"X{name} c_{name} 0 sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g} m=1"]
    lines += [".control", "op"]
    for name in RES_UNITS:
        lines.append(f"print @r.x{name}.x0.rhead[resistance] @r.x{name}.x0.rbody[resistance]")
    lines.append("ac lin 1 1meg 1meg")
    for name in MIM_UNITS:
        lines.append(f"print abs(imag(i(V{name})))/(2*pi*1e6)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_path, rundir):
    """ngspice -b on DECK_PATH in RUNDIR (one thread, the sign-off's start-up lines);
    its log text. A non-zero exit or an error line is CannotRun."""
    init = os.path.join(rundir, ".spiceinit")
    text = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    try:
        with open(init, encoding="utf-8") as f:
            same = f.read() == text
    except OSError:
        same = False
    if not same:  # written once per folder: parallel runs in one folder read it, never a half-written one
        with open(init, "w", encoding="utf-8") as f:
            f.write(text)
    try:
        proc = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=rundir,
                              capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise CannotRun(f"ngspice on {deck_path}: {e}") from None
    log = proc.stdout + proc.stderr
    with open(deck_path[:-3] + ".out", "w", encoding="utf-8") as f:
        f.write(log)
    bad = [l for l in log.splitlines() if l.lower().startswith("error") or "fatal" in l.lower()]
    if proc.returncode != 0 or bad:
        raise CannotRun(f"ngspice on {deck_path}: exit {proc.returncode}; {' | '.join(bad[:3])}")
    return log


def read_wrdata(path, ncols, nrows):
    """The table of an ngspice wrdata file: NROWS rows (None: any number over 10) of the
    scale and NCOLS vectors."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise CannotRun(f"{path}: {e}") from None
    if (data.shape[1] != ncols + 1 or (data.shape[0] != nrows if nrows else data.shape[0] < 10)
            or not np.all(np.isfinite(data))):
        raise CannotRun(f"{path}: {data.shape[0]} x {data.shape[1]} values, not {nrows} x {ncols + 1} finite ones")
    return data


# --- the transistor fit ------------------------------------------------------------------

def ekv_f(v, n, u):
    """F of the interpolation: ln(1 + exp(v / (2 n Ut)))^2, safe for large v."""
    x = np.asarray(v, dtype=float) / (2 * n * u)
    return np.where(x > 30, x, np.log1p(np.exp(np.minimum(x, 30)))) ** 2


def ids(p, wl, vgs, vds, vsb, u):
    """Drain current of the model P (dict) at W/L WL, saturated, with lambda."""
    vth = vth_at(p, vsb)
    ispec = 2 * p["n"] ** 2 * p["kp"] * wl * u * u
    return ispec * ekv_f(vgs - vth, p["n"], u) * (1 + p["lambda"] * vds)


def vth_at(p, vsb):
    return p["vth0"] + p["gamma"] * (math.sqrt(p["phi2"] + max(vsb, -0.9 * p["phi2"])) - math.sqrt(p["phi2"]))


def grid_column(vgc, grid, vds, wl, dens):
    """Id(Vds) (array over VDS) at the gate voltage where Id(VDS_FIT) / (W/L) = DENS,
    interpolated in ln Id between the grid's gate steps; GRID[k] is the transfer curve at VDS[k]."""
    k = int(np.argmin(abs(vds - VDS_FIT)))
    ref = np.log(np.maximum(grid[k], 1e-30))
    above = np.flatnonzero(ref > math.log(dens * wl))
    j = int(above[0]) if above.size else 0
    if not 0 < j < len(vgc):
        raise CannotRun(f"the grid does not reach {dens:.3g} A per square")
    t = (math.log(dens * wl) - ref[j - 1]) / (ref[j] - ref[j - 1])
    lg = np.log(np.maximum(grid[:, j - 1], 1e-30)) * (1 - t) + np.log(np.maximum(grid[:, j], 1e-30)) * t
    return np.exp(lg)


def fit_device(vg, i_vsb, vgc, vds, grid, w, l, u, dens0=None, vdd=None, output=False):
    """Fit of one device role: VG the fine gate sweep (magnitudes), I_VSB[5][:] the currents at
    Vds = VDS_FIT and each VSB; VGC, VDS the grid's axes and GRID[len(VDS)][len(VGC)] its
    currents; DENS0 the design's current per square (None: the widest window). Returns the
    fitted parameters, the fit's error, and the output characteristic where OUTPUT."""
    wl = w / l
    cur = np.abs(np.asarray(i_vsb[0], dtype=float))
    grid = np.abs(np.asarray(grid, dtype=float))
    dens = cur / wl
    if dens0 is None:
        lo, hi, clo, chi, dl = WINDOW[0], WINDOW[1], WINDOW[0] * 50, WINDOW[1], 1e-6
    else:
        lo, hi = max(dens0 / SPAN_FIT, WINDOW[0]), min(dens0 * SPAN_FIT, WINDOW[1])
        clo, chi, dl = dens0 / SPAN_CHECK, min(dens0 * SPAN_CHECK, WINDOW[1]), dens0
    if not np.all(np.diff(cur[dens > lo]) > 0):
        raise CannotRun(f"fit {dev_key(w, l)}: the transfer curve is not rising over the window")
    win = (dens > lo) & (dens < hi)
    if win.sum() < 20 or dens.max() < chi:
        raise CannotRun(f"fit {dev_key(w, l)}: {win.sum()} points in the window, the sweep did not reach it")

    def model(vgs, vt, n, kp):
        return 2 * n * n * kp * wl * u * u * ekv_f(vgs - vt, n, u)

    r = least_squares(lambda q: np.log(model(vg[win], q[0], q[1], q[2] * 1e-6)) - np.log(cur[win]),
                      [0.8, 1.8, 100.0], bounds=([0.0, 1.0, 1.0], [2.0, 4.0, 2000.0]))
    vt0, n, kp_sat = r.x[0], r.x[1], r.x[2] * 1e-6
    # lambda at the design density, from the grid
    col = grid_column(vgc, grid, vds, wl, dl)
    i1, i2 = np.interp(VDS_LAMBDA, vds, col)
    lam = (i2 - i1) / (i1 * VDS_LAMBDA[1] - i2 * VDS_LAMBDA[0])
    kp = kp_sat / (1 + lam * VDS_FIT)
    # threshold at each Vsb, n and K' held; then gamma and phi2
    vts = []
    for ib in i_vsb:
        cb = np.abs(np.asarray(ib, dtype=float))
        wb = (cb / wl > lo) & (cb / wl < hi)
        if wb.sum() < 20:
            raise CannotRun(f"fit {dev_key(w, l)}: the source-body sweep did not reach the window")
        rb = least_squares(lambda q: np.log(model(vg[wb], q[0], n, kp_sat)) - np.log(cb[wb]), [vt0])
        vts.append(rb.x[0])
    vts = np.array(vts)
    vsb = np.array(VSB)
    rg = least_squares(lambda q: vts[0] + q[0] * (np.sqrt(q[1] + vsb) - np.sqrt(q[1])) - vts,
                       [0.8, 0.8], bounds=([0.0, 0.2], [3.0, 2.0]))
    p = {"w": w, "l": l, "dens_ua": None if dens0 is None else dens0 * 1e6,
         "vth0": float(vts[0]), "n": float(n), "kp": float(kp), "lambda": float(lam),
         "gamma": float(rg.x[0]), "phi2": float(rg.x[1]), "vth_vsb": [float(v) for v in vts]}
    # the fit's error over the check window: gate voltage at the simulated current, gm
    chk = (dens > clo) & (dens < chi)
    gm_sim = np.gradient(cur, vg)
    err_v, err_gm = 0.0, 0.0
    for j in np.flatnonzero(chk):
        err_v = max(err_v, abs(vgs_for(p, wl, cur[j], VDS_FIT, 0.0, u) - vg[j]))
        err_gm = max(err_gm, abs(gm_for(p, wl, cur[j], u) / gm_sim[j] - 1))
    p["err_vgs_mv"] = 1e3 * err_v
    p["err_gm_pct"] = 100 * err_gm
    if vdd is not None:
        # current per finger at |Vgs| = VDD, |Vds| = VD_MAX (a gate at a rail)
        p["i_rail"] = float(np.interp(vdd, vgc, grid[-1]))
    if output:
        ratios = []
        keep = vds <= VDS_FIT + 1e-9
        for k in OUTPUT_SPAN:
            c = grid_column(vgc, grid, vds, wl, dl * k)
            ratios.append([float(x) for x in (c / np.interp(VDS_FIT, vds, c))[keep]])
        p["output"] = {"dens_ua": [dl * k * 1e6 for k in OUTPUT_SPAN], "vds": [float(v) for v in vds[keep]],
                       "ratio": ratios}
    return p


def output_ratio(p, dens, vds):
    """Id(VDS) / Id(1.6 V) of a role with an output characteristic, at DENS A per square
    (interpolated in ln density between the stored densities, clamped at their ends)."""
    out = p.get("output")
    if not out:
        raise CannotRun("the fit table has no output characteristic for a tail or sink")
    d = np.log(np.array(out["dens_ua"]) * 1e-6)
    x = min(max(math.log(dens), d[0]), d[-1])
    k = min(int(np.searchsorted(d, x)), len(d) - 1)
    k = max(k, 1)
    t = (x - d[k - 1]) / (d[k] - d[k - 1])
    r = np.array(out["ratio"][k - 1]) * (1 - t) + np.array(out["ratio"][k]) * t
    return float(np.interp(vds, [0.0] + list(out["vds"]), [0.0] + list(r)))


def saturation_edge(p, dens):
    """The Vds at which a role with an output characteristic has lost EDGE_LOST of Id(1.6 V)."""
    from scipy.optimize import brentq
    vmax = VDS_FIT
    if output_ratio(p, dens, vmax) - (1 - EDGE_LOST) <= 0:
        raise CannotRun("a tail does not reach saturation below 1.6 V")
    vmin = p["output"]["vds"][0]
    if output_ratio(p, dens, vmin) >= 1 - EDGE_LOST:
        return vmin
    return brentq(lambda v: output_ratio(p, dens, v) - (1 - EDGE_LOST), vmin, vmax, xtol=1e-5)


def inv_f(f):
    """v/(2 n Ut) such that F = f: ln(exp(sqrt(f)) - 1)."""
    s = math.sqrt(f)
    return s + math.log(-math.expm1(-s)) if s > 1e-3 else math.log(s)


def vgs_for(p, wl, i, vds, vsb, u):
    """Gate-source voltage (magnitude) at drain current I (magnitude), saturated."""
    ispec = 2 * p["n"] ** 2 * p["kp"] * wl * u * u
    f = i / (ispec * (1 + p["lambda"] * vds))
    return vth_at(p, vsb) + 2 * p["n"] * u * inv_f(f)


def ic_for(p, wl, i, u):
    """Inversion coefficient Id / Ispec."""
    return i / (2 * p["n"] ** 2 * p["kp"] * wl * u * u)


def gm_for(p, wl, i, u):
    """gm at drain current I in saturation, all regions: Id / (n Ut) * 2 / (1 + sqrt(1 + 4 IC))."""
    ic = ic_for(p, wl, i, u)
    return i / (p["n"] * u) * 2 / (1 + math.sqrt(1 + 4 * ic))


def gm_square(p, wl, i):
    """gm of the square law, thesis eq. 4-2 / 4-3: sqrt(2 K' (W/L) Id)."""
    return math.sqrt(2 * p["kp"] * wl * i)


# --- running a corner ---------------------------------------------------------------------

def fit_corner(corner, pdk_root, rundir, roles):
    """Runs the three decks of CORNER in RUNDIR; returns {'ut': Ut, 'nfet': {role: params},
    'pfet': {...}, 'res': {...}, 'mim': {...}}. ROLES: {role: (kind, w, l, density or None)}."""
    os.makedirs(rundir, exist_ok=True)
    u = ut(corner["temp"])
    nvg = int(round(VG_MAX / VG_STEP)) + 1
    nvgc = int(round(VG_MAX / VG_GRID)) + 1
    nvd = int(round(VD_MAX / VD_GRID))
    out = {"ut": u}
    for kind in ("nfet", "pfet"):
        mine = {r: v for r, v in roles.items() if v[0] == kind}
        devs = sorted({(v[1], v[2]) for v in mine.values()})
        prefix = f"{corner['name']}_{kind}"
        deck = os.path.join(rundir, prefix + ".sp")
        with open(deck, "w", encoding="utf-8") as f:
            f.write(mos_deck(corner, pdk_root, kind, devs, prefix))
        run_ngspice(deck, rundir)
        g = read_wrdata(os.path.join(rundir, prefix + "_grid.txt"), len(devs), nvgc * nvd)
        vsb = [read_wrdata(os.path.join(rundir, f"{prefix}_vsb{k}.txt"), len(devs), nvg) for k in range(len(VSB))]
        vg = np.abs(vsb[0][:, 0])
        vgc = np.abs(g[:nvgc, 0])
        vds = VD_GRID * np.arange(1, nvd + 1)
        out[kind] = {}
        for role, (_, w, l, dens) in sorted(mine.items()):
            j = devs.index((w, l))
            grid = g[:, j + 1].reshape(nvd, nvgc)
            out[kind][role] = fit_device(vg, [b[:, j + 1] for b in vsb], vgc, vds, grid, w, l, u, dens,
                                         corner["vdd"] if dens is None else None, role in OUTPUT_ROLES)
    deck = os.path.join(rundir, f"{corner['name']}_rescap.sp")
    with open(deck, "w", encoding="utf-8") as f:
        f.write(rescap_deck(corner, pdk_root))
    log = run_ngspice(deck, rundir)
    out["res"], out["mim"] = parse_rescap(log, deck)
    return out


def parse_rescap(log, where):
    """Head and body resistance of each unit, capacitance of each MIM unit, from the log."""
    vals = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            try:
                vals[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                pass
    res, mim = {}, {}
    for name, (dev, l) in RES_UNITS.items():
        try:
            head, body = vals[f"@r.x{name}.x0.rhead[resistance]"], vals[f"@r.x{name}.x0.rbody[resistance]"]
        except KeyError:
            raise CannotRun(f"{where}: no head or body resistance of {name} in the log") from None
        res[name] = {"dev": dev, "l": l, "head": head, "body": body}
    for name, side in MIM_UNITS.items():
        key = f"abs(imag(i(v{name})))/(2*pi*1e6)"
        if key not in vals:
            raise CannotRun(f"{where}: no capacitance of {name} in the log")
        mim[name] = {"side": side, "c": vals[key]}
    return res, mim


def noise_deck(corner, pdk_root, devices):
    """Deck of one corner: each device of DEVICES ({name: (kind, W, L, I)}) biased at current
    I by a diode-connected copy whose gate reaches it through 1 MOhm and 1 F (so that at
    100 kHz only the device's own noise remains), drain at |Vds| = 1.0 V; the drain current
    noise density at 100 kHz of each, printed after the tag 'noise NAME'."""
    lines = [f"* sizing: drain current noise at 100 kHz, corner {corner['name']}", header(corner, pdk_root)]
    ctl = [".control", "op"]
    for k, (name, (kind, w, l, i)) in enumerate(sorted(devices.items())):
        s = -1 if kind == "pfet" else 1
        dev = f"sky130_fd_pr__{kind}_g5v0d10v5 W={w:g} L={l:g} nf=1 m=1"
        lines += [f"I{k} 0 r{k} dc {s * i:.6g} ac 1", f"XR{k} r{k} r{k} 0 0 {dev}", f"RF{k} r{k} g{k} 1meg",
                  f"CF{k} g{k} 0 1", f"VD{k} d{k} 0 {s * 1.0:g}", f"VA{k} d{k} m{k} 0", f"XN{k} m{k} g{k} 0 0 {dev}",
                  f"H{k} o{k} 0 VA{k} 1"]
        ctl += [f"echo noise {name}", f"noise v(o{k}) I{k} lin 1 100k 100k", "print onoise_spectrum"]
    return "\n".join(lines + ctl + [".endc", ".end"]) + "\n"


def parse_noise(log, names, where):
    """{name: A/rtHz} from a noise deck's log."""
    out, cur = {}, None
    for line in log.splitlines():
        if line.startswith("noise "):
            cur = line.split()[1]
        elif cur and line.startswith("onoise_spectrum"):
            try:
                out[cur] = float(line.split("=")[1])
            except (IndexError, ValueError):
                raise CannotRun(f"{where}: garbled noise line {line!r}") from None
    missing = sorted(set(names) - set(out))
    if missing or not all(v > 0 for v in out.values()):
        raise CannotRun(f"{where}: no positive noise density of {', '.join(missing) or 'every device'}")
    return out


def noise_corner(corner, pdk_root, rundir, devices):
    deck = os.path.join(rundir, f"{corner['name']}_noise.sp")
    with open(deck, "w", encoding="utf-8") as f:
        f.write(noise_deck(corner, pdk_root, devices))
    return parse_noise(run_ngspice(deck, rundir), devices, deck)
