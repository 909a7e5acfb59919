#!/usr/bin/env python3
"""DNL and INL of a DAC's code sweep, run by the sign-off after each run of the trimdac dnl
bench (benches/tb_trimdac_dnl.sch; post = ...): python3 tools/dnl.py [FILE] [--codes N]

FILE (default $SIGNOFF_DIR/dnl_codes.txt) holds one line per code, `CODE VALUE`: the code
(a whole number, written as the bench's wrdata writes its sweep, 3.000000e+00) and the
output at that code (the differential current I(iout_p) - I(iout_n), in A). Blank lines
and lines starting with # are skipped. N (default 64) is the number of codes: every code 0
to N - 1 must be there once.

End-point definitions, the steps signed by the sense of the full-scale span:
    LSB   = (I[N-1] - I[0]) / (N - 1)           negative for a falling span
    DNL_k = (I[k] - I[k-1]) / LSB - 1           k = 1 .. N-1
    INL_k = (I[k] - I[0]) / LSB - k             k = 0 .. N-1
A falling span gives the same DNL and INL as the rising one of the same magnitudes.

Prints, one `name = number` a line:
    dnl_min_lsb    least DNL_k (the row dnl: above -1 LSB, monotonic)
    dnl_min_code   the code k at the upper end of that step (the first, of equal ones)
    dnl_max_lsb    greatest DNL_k
    dnl_msb_lsb    DNL at the mid-scale step, k = N/2 (31 -> 32 for 64 codes)
    inl_abs_lsb    largest |INL_k| (the row inl)
    lsb_na         |LSB| in nA

| exit | meaning |
| ---- | ------- |
| 0 | the figures are printed |
| 2 | cannot run, no figure: FILE missing, unreadable or empty; a line that is not two numbers; a value that is not finite; a code that is not whole, out of 0 .. N-1 or given twice; a code missing; a zero full-scale span; N under 2 |
"""

import argparse
import math
import os
import sys

DEFAULT_FILE = "dnl_codes.txt"


class CannotRun(Exception):
    """The figures cannot be made from the input."""


def read_sweep(path, codes):
    """[I[0], ..., I[codes-1]] from FILE; CannotRun on anything but a full, clean sweep."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise CannotRun(f"cannot read {path}: {e.strerror}")
    values = {}
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        fields = s.split()
        if len(fields) != 2:
            raise CannotRun(f"{path}:{n}: not two numbers (CODE VALUE): {s[:80]}")
        try:
            code_f, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise CannotRun(f"{path}:{n}: not two numbers (CODE VALUE): {s[:80]}")
        if not (math.isfinite(code_f) and math.isfinite(value)):
            raise CannotRun(f"{path}:{n}: not finite: {s[:80]}")
        code = round(code_f)
        if abs(code_f - code) > 1e-6:
            raise CannotRun(f"{path}:{n}: code {fields[0]} is not a whole number")
        if not 0 <= code < codes:
            raise CannotRun(f"{path}:{n}: code {code} is outside 0 .. {codes - 1}")
        if code in values:
            raise CannotRun(f"{path}:{n}: code {code} is given twice")
        values[code] = value
    if not values:
        raise CannotRun(f"{path}: empty: no code")
    missing = [k for k in range(codes) if k not in values]
    if missing:
        shown = ", ".join(str(k) for k in missing[:8]) + (", ..." if len(missing) > 8 else "")
        raise CannotRun(f"{path}: {len(missing)} of {codes} codes missing: {shown}")
    return [values[k] for k in range(codes)]


def curve(sweep):
    """(LSB, [DNL_1 .. DNL_N-1], [INL_0 .. INL_N-1]) of a sweep of N >= 2 codes, by the
    end-point definitions above (also read by tools/gradient.py)."""
    n = len(sweep)
    if n < 2:
        raise CannotRun(f"{n} code: a sweep needs at least 2")
    lsb = (sweep[-1] - sweep[0]) / (n - 1)
    if lsb == 0:
        raise CannotRun("the full-scale span I[N-1] - I[0] is zero: no LSB")
    dnl = [(sweep[k] - sweep[k - 1]) / lsb - 1 for k in range(1, n)]
    inl = [(sweep[k] - sweep[0]) / lsb - k for k in range(n)]
    return lsb, dnl, inl


def figures(sweep):
    """{name: value} of the end-point DNL and INL figures of a sweep of N >= 2 codes."""
    n = len(sweep)
    lsb, dnl, inl = curve(sweep)
    worst = min(range(len(dnl)), key=lambda i: dnl[i])
    return {
        "dnl_min_lsb": dnl[worst],
        "dnl_min_code": worst + 1,
        "dnl_max_lsb": max(dnl),
        "dnl_msb_lsb": dnl[n // 2 - 1],
        "inl_abs_lsb": max(abs(v) for v in inl),
        "lsb_na": abs(lsb) * 1e9,
    }


def main(argv):
    ap = argparse.ArgumentParser(prog="dnl.py", description="DNL and INL of a DAC's code sweep")
    ap.add_argument("file", nargs="?", help=f"the sweep (default $SIGNOFF_DIR/{DEFAULT_FILE})")
    ap.add_argument("--codes", type=int, default=64, help="number of codes (default 64)")
    args = ap.parse_args(argv[1:])
    try:
        if args.codes < 2:
            raise CannotRun(f"--codes {args.codes}: a sweep needs at least 2 codes")
        path = args.file
        if path is None:
            run_dir = os.environ.get("SIGNOFF_DIR")
            if not run_dir:
                raise CannotRun("no FILE given and SIGNOFF_DIR is not set")
            path = os.path.join(run_dir, DEFAULT_FILE)
        result = figures(read_sweep(path, args.codes))
    except CannotRun as e:
        print(f"dnl: {e}", file=sys.stderr)
        return 2
    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
