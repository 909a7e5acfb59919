#!/usr/bin/env python3
"""The irs_amp noise bench's .noise against a transient-noise run, once (doc/irs_amp_results.md):
the sign-off's command bench noise_tran (signoff/irs_amp.toml), run by
`signoff sim signoff/irs_amp.toml noise_tran --schematic --corner tt`.

ngspice makes noise in a transient only in independent sources with trnoise; the kit's
devices are noiseless there. So the transient runs carry the bench's own white sources,
and each is compared with what .noise gives for the same path at 100 kHz:
  in: a white source of e_in in series with d (the noise bench's input). The transient's
      Vod density over e_in is the gain |Vod/d| that .noise uses to refer its output
      noise to the input (onoise / inoise): ratio_in = transient / .noise.
  x:  a white current of i_n between X1 and X2 (the trim pins), the path of R1's own noise
      and of every current noise at X. .noise gives that path through RAUX, a 10 MOhm
      resistor between X1 and X2 in every deck here: onoise of RAUX is |Z| sqrt(4kT/RAUX),
      so the transient should read onoise_raux i_n / sqrt(4kT/RAUX): ratio_x.
Both ratios must lie within 0.8 to 1.25 (a factor of 2 in power is 1.41): tran_ok = 1. The
transient's density is a Welch average (Hann, 100 us segments, half overlap) over 70 to
130 kHz.

In the sign-off's run folder ($SIGNOFF_DIR) it writes noise.sp, tran_in.sp, tran_x.sp,
each with $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs ngspice on each and prints `name = value` figures: vn_nv, gain_100k, the four densities,
ratio_in, ratio_x and tran_ok. Exit 0 when they are printed (tran_ok says the verdict);
2, cannot run: an environment variable, an ngspice run or an output file missing or garbled.
`python3 tools/noise_tran.py --psd FILE` prints the band density of a wrdata file, and
`--ratio RATIO_IN RATIO_X` the verdict on two ratios (exit 0 within bounds, 1 not): both
for its tests.
"""

import cmath
import math
import os
import re
import subprocess
import sys

LO, HI = 0.8, 1.25
F_LO, F_HI, F_AT = 70e3, 130e3, 100e3
NT = 0.1e-6            # trnoise sample step and the linearized time step, s
T_STOP = 2.1e-3        # transient length, s; the first 100 us are dropped
T_SKIP = 100e-6
SEG = 1000             # Welch segment: 1000 samples of NT, 100 us, 10 kHz bins
E_IN = 1e-6            # V/rtHz in series with d
I_N = 100e-12          # A/rtHz between X1 and X2
RAUX = 10e6
K_B = 1.380649e-23

BENCH = """xdut y1 y2 outp outn x1 x2 vdd 0 irs_amp
VDD vdd 0 {{vdd}}
VCM vcm 0 1.8
VD dn 0 {vd}
E1 y1 vcm dn 0 0.5
E2 y2 vcm dn 0 -0.5
ITRIMP x1 0 0
ITRIMN x2 0 0
RAUX x1 x2 {raux}
CLP outp 0 2p
CLN outn 0 2p
{extra}"""

NOISE = """.control
noise v(outp, outn) VD lin 1 100k 100k 1
print inoise_spectrum onoise_spectrum onoise_raux > noise_figures.txt
.endc
"""

TRAN = """.control
tran {nt} {stop} 0 {nt}
let vod = v(outp) - v(outn)
linearize vod
wrdata {out} vod
.endc
"""


def fail(msg):
    print(f"noise_tran: {msg}", file=sys.stderr)
    sys.exit(2)


def psd_band(x, dt, f_lo=F_LO, f_hi=F_HI, seg=SEG):
    """One-sided density (units^2/Hz) of samples x, step dt: Welch with a Hann window over
    segments of seg samples, half overlap, averaged over the bins from f_lo to f_hi."""
    if len(x) < 2 * seg:
        raise ValueError(f"{len(x)} samples, fewer than two segments of {seg}")
    w = [0.5 - 0.5 * math.cos(2 * math.pi * n / seg) for n in range(seg)]
    norm = sum(v * v for v in w) / dt
    # bins k of k / (seg dt) Hz; a bound within 1e-6 of a bin keeps that bin
    k_lo, k_hi = math.ceil(f_lo * seg * dt - 1e-6), math.floor(f_hi * seg * dt + 1e-6)
    if k_lo < 1 or k_hi < k_lo:
        raise ValueError("no bin between f_lo and f_hi")
    tw = {k: [w[n] * cmath.exp(-2j * math.pi * k * n / seg) for n in range(seg)]
          for k in range(k_lo, k_hi + 1)}
    total, count = 0.0, 0
    for start in range(0, len(x) - seg + 1, seg // 2):
        chunk = x[start:start + seg]
        mean = sum(chunk) / seg
        chunk = [v - mean for v in chunk]
        for k, tk in tw.items():
            s = sum(a * b for a, b in zip(chunk, tk))
            total += 2 * abs(s) ** 2 / norm
            count += 1
    return total / count


def read_wrdata(path, t_skip=T_SKIP):
    """(samples, dt) of a uniform wrdata file of one vector (lines: time value)."""
    try:
        with open(path) as f:
            lines = f.read().split("\n")
    except OSError as e:
        fail(f"cannot read {path}: {e.strerror}")
    t, v = [], []
    for n, ln in enumerate(lines, 1):
        parts = ln.split()
        if not parts:
            continue
        if len(parts) != 2:
            fail(f"{path}:{n}: not two columns")
        try:
            t.append(float(parts[0]))
            v.append(float(parts[1]))
        except ValueError:
            fail(f"{path}:{n}: not numbers")
    if len(t) < 3:
        fail(f"{path}: fewer than 3 samples")
    dt = (t[-1] - t[0]) / (len(t) - 1)
    if dt <= 0 or any(abs((t[i + 1] - t[i]) / dt - 1) > 1e-3 for i in range(len(t) - 1)):
        fail(f"{path}: time steps not uniform")
    first = next((i for i, ti in enumerate(t) if ti >= t_skip), len(t))
    return v[first:], dt


def read_figures(path, names):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        fail(f"cannot read {path}: {e.strerror}")
    out = {}
    for name in names:
        m = re.search(rf"^{re.escape(name)} = (\S+)$", text, re.M)
        if not m:
            fail(f"{path}: no {name}")
        try:
            out[name] = float(m[1])
        except ValueError:
            fail(f"{path}: {name}: not a number: {m[1]}")
        if not out[name] > 0:
            fail(f"{path}: {name} = {m[1]}: not positive")
    return out


def verdict(ratio_in, ratio_x):
    """Prints the ratios and tran_ok; True when both lie within LO to HI, bounds included."""
    ok = all(LO <= r <= HI for r in (ratio_in, ratio_x))
    print(f"ratio_in = {ratio_in:.4f}")
    print(f"ratio_x = {ratio_x:.4f}")
    print(f"tran_ok = {int(ok)}")
    return ok


def ngspice(run_dir, name, body):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        fail("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set (run it as a sign-off command bench)")
    deck = f"* noise_tran: {name}\n.include {header}\n.include {netlist}\n{body}.end\n"
    path = os.path.join(run_dir, f"{name}.sp")
    with open(path, "w") as f:
        f.write(deck)
    proc = subprocess.run(["ngspice", "-b", path], cwd=run_dir, capture_output=True, text=True)
    with open(os.path.join(run_dir, f"{name}.log"), "w") as f:
        f.write(proc.stdout + proc.stderr)
    if proc.returncode != 0 or re.search(r"^\s*error", proc.stdout + proc.stderr, re.M | re.I):
        fail(f"ngspice failed on {path}; see {name}.log")


def main(argv):
    if len(argv) == 3 and argv[1] == "--psd":
        x, dt = read_wrdata(argv[2], t_skip=0)
        print(f"psd = {psd_band(x, dt):.6e}")
        return 0
    if len(argv) == 4 and argv[1] == "--ratio":
        try:
            return 0 if verdict(float(argv[2]), float(argv[3])) else 1
        except ValueError:
            fail("--ratio needs two numbers")
    if len(argv) != 1:
        fail("usage: noise_tran.py | --psd FILE | --ratio RATIO_IN RATIO_X")
    run_dir = os.environ.get("SIGNOFF_DIR") or fail("SIGNOFF_DIR is not set")
    try:
        temp = float(os.environ.get("SIGNOFF_TEMP", ""))
    except ValueError:
        fail("SIGNOFF_TEMP is not a number")
    ngspice(run_dir, "noise", BENCH.format(vd="0 ac 1", raux=RAUX, extra="") + NOISE)
    fig = read_figures(os.path.join(run_dir, "noise_figures.txt"),
                       ["inoise_spectrum", "onoise_spectrum", "onoise_raux"])
    gain = fig["onoise_spectrum"] / fig["inoise_spectrum"]
    na_in = E_IN / math.sqrt(2 * NT)
    ngspice(run_dir, "tran_in", BENCH.format(vd=f"0 trnoise({na_in!r} {NT!r} 0 0)", raux=RAUX, extra="")
            + TRAN.format(nt=NT, stop=T_STOP, out="tran_in.txt"))
    na_x = I_N / math.sqrt(2 * NT)
    ngspice(run_dir, "tran_x", BENCH.format(vd="0", raux=RAUX,
                                            extra=f"IXN x1 x2 0 trnoise({na_x!r} {NT!r} 0 0)\n")
            + TRAN.format(nt=NT, stop=T_STOP, out="tran_x.txt"))
    x_in, dt = read_wrdata(os.path.join(run_dir, "tran_in.txt"))
    x_x, dt_x = read_wrdata(os.path.join(run_dir, "tran_x.txt"))
    try:
        d_in, d_x = math.sqrt(psd_band(x_in, dt)), math.sqrt(psd_band(x_x, dt_x))
    except ValueError as e:
        fail(str(e))
    i_raux = math.sqrt(4 * K_B * (temp + 273.15) / RAUX)
    print(f"vn_nv = {fig['inoise_spectrum'] * 1e9:.4f}")
    print(f"gain_100k = {gain:.4f}")
    print(f"tran_in_nv = {d_in * 1e9:.4f}")
    print(f"noise_in_nv = {gain * E_IN * 1e9:.4f}")
    print(f"tran_x_nv = {d_x * 1e9:.4f}")
    print(f"noise_x_nv = {fig['onoise_raux'] * I_N / i_raux * 1e9:.4f}")
    verdict(d_in / (gain * E_IN), d_x / (fig["onoise_raux"] * I_N / i_raux))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
