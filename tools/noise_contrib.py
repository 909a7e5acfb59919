#!/usr/bin/env python3
"""The noise generators of the irs_amp noise bench (benches/tb_irs_noise.sch), run by the
sign-off after each run of it (post = ...): python3 tools/noise_contrib.py [FILE]

FILE (default $SIGNOFF_DIR/noise_contrib.txt) is the deck's `print all` of plot noise1 of a
one-point .noise with its summary: one line `NAME = VALUE` a vector. The generators are the
vectors whose name starts with onoise but is not onoise_spectrum (the total): each device's
noise and each of its parts (thermal, flicker, ...). A generator
whose output density is nan or negative counts as bad: the kit gives a fully-on
nfet_g5v0d10v5 a negative thermal noise power, which ngspice prints as nan and leaves out of
the total, so .noise reads low with no error.

Prints `noise_generators = N` and `noise_nan = K` (the bad ones, each also named on a line
`bad generator: NAME VALUE`). Exit 0 when both are printed; 2, cannot run: the file missing
or empty, a line that is not NAME = VALUE, a value that is no number, no onoise_spectrum,
or no generator (a .noise without its summary).
"""

import math
import os
import re
import sys

LINE = re.compile(r"^(\S+) = (\S+)$")
TOTAL = "onoise_spectrum"


def fail(msg):
    print(f"noise_contrib: {msg}", file=sys.stderr)
    sys.exit(2)


def read(path):
    """{name: value} of the file; fails on anything but NAME = NUMBER lines."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        fail(f"cannot read {path}: {e.strerror}")
    values = {}
    for n, ln in enumerate(lines, 1):
        if not ln.strip():
            continue
        m = LINE.match(ln.strip())
        if not m:
            fail(f"{path}:{n}: not NAME = VALUE: {ln.strip()[:80]}")
        try:
            values[m[1]] = float(m[2])
        except ValueError:
            fail(f"{path}:{n}: {m[1]}: not a number: {m[2]}")
    if not values:
        fail(f"{path}: empty")
    return values


def main(argv):
    if len(argv) > 2:
        fail("usage: noise_contrib.py [FILE]")
    if len(argv) == 2:
        path = argv[1]
    else:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            fail("no FILE given and SIGNOFF_DIR is not set")
        path = os.path.join(run_dir, "noise_contrib.txt")
    values = read(path)
    if TOTAL not in values:
        fail(f"{path}: no {TOTAL}")
    gens = {k: v for k, v in values.items() if k.startswith("onoise") and k != TOTAL}
    if not gens:
        fail(f"{path}: no generator (was .noise run with its summary?)")
    bad = sorted(k for k, v in gens.items() if math.isnan(v) or v < 0)
    for k in bad:
        print(f"bad generator: {k} {gens[k]}")
    print(f"noise_generators = {len(gens)}")
    print(f"noise_nan = {len(bad)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
