#!/usr/bin/env python3
"""A layout variant's schematic netlist, for LVS: the block's netlist with one placed
cell exchanged for another of the same pins.

    python3 tools/variant_netlist.py build/trimdac/trimdac.spice --top trimdac \\
        --name trimdac_sbs --swap trimdac_units=trimdac_units_sbs \\
        --cell build/trimdac/trimdac_units_sbs.spice -o build/trimdac/trimdac_sbs.spice

NETLIST is a block's schematic netlist (tools/netlist.sh, the top level as .subckt TOP,
the placed cells' subcircuits inside). The output is NETLIST with
  - .subckt TOP and its .ends renamed NAME;
  - every instance line of TOP that calls OLD calling NEW instead (at least one);
  - the .subckt OLD ... .ends block replaced by the .subckt NEW of CELL (NEW.spice, the
    library's view of the variant's call), whose pins must be OLD's, in OLD's order.
Continuation lines (+) are joined to their line in the output. Names compare without
case, as in ngspice.

Output: NAME's netlist into -o and one line on stdout ending with PASS; or one line on
stderr ending with FAIL.
| exit | meaning |
| ---- | ------- |
| 0 | PASS |
| 1 | FAIL: NEW's pins are not OLD's (names or order) |
| 2 | FAIL, cannot run: a missing, unreadable or empty NETLIST or CELL; no .subckt TOP or OLD in NETLIST; no .subckt NEW in CELL; a .subckt without .ends; no instance of OLD in TOP; a --swap not OLD=NEW |
"""

import argparse
import pathlib
import sys


class CannotRun(Exception):
    pass


class Mismatch(Exception):
    pass


def logical_lines(text):
    """The lines of a SPICE text with continuation lines (+) joined to their line."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line)
    return out


def blocks(lines, where):
    """{name (lower case): (first index, last index, pins)} of every .subckt in LINES."""
    found, open_ = {}, None
    for i, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if open_ is not None or len(words) < 2:
                raise CannotRun(f"{where}: line {i + 1}: a .subckt inside another or without a name")
            pins = [w for w in words[2:] if "=" not in w]
            open_ = (words[1].lower(), i, pins)
        elif head == ".ends":
            if open_ is None:
                raise CannotRun(f"{where}: line {i + 1}: .ends without .subckt")
            name, first, pins = open_
            found[name] = (first, i, pins)
            open_ = None
    if open_ is not None:
        raise CannotRun(f"{where}: .subckt {open_[0]} has no .ends")
    return found


def read(path, what):
    p = pathlib.Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise CannotRun(f"{what} {path}: {e.strerror or e}")
    if not text.strip():
        raise CannotRun(f"{what} {path} is empty")
    return text


def variant(netlist, top, name, old, new, cell):
    lines = logical_lines(read(netlist, "netlist"))
    subs = blocks(lines, netlist)
    top_l, old_l, new_l = top.lower(), old.lower(), new.lower()
    if top_l not in subs:
        raise CannotRun(f"{netlist}: no .subckt {top}")
    if old_l not in subs:
        raise CannotRun(f"{netlist}: no .subckt {old}")
    cell_lines = logical_lines(read(cell, "cell"))
    cell_subs = blocks(cell_lines, cell)
    if new_l not in cell_subs:
        raise CannotRun(f"{cell}: no .subckt {new}")
    old_pins = [p.lower() for p in subs[old_l][2]]
    first, last, new_pins = cell_subs[new_l]
    if [p.lower() for p in new_pins] != old_pins:
        raise Mismatch(f"{new} has pins {' '.join(new_pins)}, {old} has {' '.join(subs[old_l][2])}")

    t0, t1, _ = subs[top_l]
    o0, o1, _ = subs[old_l]
    out, swapped = [], 0
    for i, line in enumerate(lines):
        if o0 <= i <= o1:
            if i == o0:
                out.extend(cell_lines[first:last + 1])
            continue
        words = line.split()
        if i == t0:
            line = line.replace(words[1], name, 1)
        elif i == t1 and len(words) > 1:
            line = f"{words[0]} {name}"
        elif t0 < i < t1 and words and words[0][0] in "xX":
            calls = [w for w in words[1:] if "=" not in w]
            if calls and calls[-1].lower() == old_l:
                k = len(words) - 1 - words[::-1].index(calls[-1])
                words[k] = new
                line = " ".join(words)
                swapped += 1
        out.append(line)
    if not swapped:
        raise CannotRun(f"{netlist}: .subckt {top} places no {old}")
    return "\n".join(out) + "\n", swapped


def main(argv=None):
    ap = argparse.ArgumentParser(description="A layout variant's schematic netlist.")
    ap.add_argument("netlist")
    ap.add_argument("--top", required=True, help="the block's .subckt")
    ap.add_argument("--name", required=True, help="the variant's .subckt")
    ap.add_argument("--swap", required=True, metavar="OLD=NEW")
    ap.add_argument("--cell", required=True, help="NEW.spice, holding .subckt NEW")
    ap.add_argument("-o", "--out", required=True)
    a = ap.parse_args(argv)
    try:
        if a.swap.count("=") != 1 or not all(a.swap.split("=")):
            raise CannotRun(f"--swap {a.swap}: not OLD=NEW")
        old, new = a.swap.split("=")
        text, n = variant(a.netlist, a.top, a.name, old, new, a.cell)
    except CannotRun as e:
        print(f"variant_netlist: {e}: FAIL", file=sys.stderr)
        return 2
    except Mismatch as e:
        print(f"variant_netlist: {e}: FAIL", file=sys.stderr)
        return 1
    pathlib.Path(a.out).write_text(text)
    print(f"variant_netlist: {a.out}: .subckt {a.name}, {n} instance(s) of {old} now {new}: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
