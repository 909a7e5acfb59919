#!/usr/bin/env python3
"""Check of a block's schematic netlist: no unresolved part, no ideal element inside.

    python3 tools/block_netlist.py build/irs_amp/irs_amp.spice --top irs_amp

NETLIST is what tools/netlist.sh writes from a schematic netlisted as a .subckt
(top_is_subckt). The check reads every subcircuit that .subckt TOP reaches through its
instance lines, TOP included, and passes when:
  - no line of the file holds '?': xschem writes it for a placed symbol whose subcircuit
    file (spice_sym_def) it cannot find, and for an attribute whose tcleval(...) fails
    (a size missing from the block's sizes.tcl gives "W=?");
  - every device line in those subcircuits is a subcircuit call (letter X): of a
    subcircuit defined in NETLIST, or of a kit device, a .subckt sky130_fd_pr__* of the
    kit's model files (the .spice files under KIT/continuous and KIT/rescap, KIT
    default $PDK_ROOT/sky130A/libs.tech/combined, PDK_ROOT default /opt/pdk);
  - every call gives as many nodes as its subcircuit has pins;
  - no other line stands in them: no R, C, L, V, I, E, F, G, H, B, K (ideal elements),
    no M, D, Q, J (devices outside the kit's subcircuits), no .include, .lib, .param or
    .model.
Continuation lines (+) join their line; ngspice names are compared without case.

Output: one line on stdout, ending with PASS, naming the subcircuits and device lines
read; or one line on stderr per finding, ending with FAIL.
| exit | meaning |
| ---- | ------- |
| 0 | PASS |
| 1 | FAIL: a '?', a line that is no subcircuit call, a call of an unknown subcircuit or model, a node count that differs from the pin count |
| 2 | FAIL, the check cannot run: a missing, unreadable or empty NETLIST; no .subckt TOP in it; a .subckt without .ends, a .ends without .subckt, a .subckt inside another, a subcircuit defined twice; a subcircuit that calls itself (through others too); a KIT folder that holds no .subckt sky130_fd_pr__* |
"""

import argparse
import os
import pathlib
import sys

IDEAL = set("RCLVIEFGHBK")
DEVICE = set("MDQJ")


class CheckError(Exception):
    """The check cannot run."""


def logical_lines(text):
    """(line number, text) of each line, continuation lines (+) joined to theirs."""
    out = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((no, line))
    return out


def read_subckts(lines, where):
    """{name: (pins, [(line number, text), ...])} of every .subckt ... .ends in lines."""
    subckts = {}
    current = None
    for no, line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            tok = line.split()
            if len(tok) < 2:
                raise CheckError(f"{where}:{no}: a .subckt line without a name")
            if current is not None:
                raise CheckError(f"{where}:{no}: .subckt {tok[1]} inside .subckt {current[0]}")
            name = tok[1].lower()
            if name in subckts:
                raise CheckError(f"{where}:{no}: subcircuit {tok[1]} is defined twice")
            pins = [t for t in tok[2:] if "=" not in t]
            current = (name, pins, [])
        elif low.startswith(".ends"):
            if current is None:
                raise CheckError(f"{where}:{no}: .ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and line and not line.startswith("*"):
            current[2].append((no, line))
    if current is not None:
        raise CheckError(f"{where}: .subckt {current[0]} has no .ends")
    return subckts


def kit_subckts(kit):
    """{name: pin count} of the kit's .subckt sky130_fd_pr__* in KIT/continuous, KIT/rescap."""
    found = {}
    for sub in ("continuous", "rescap"):
        folder = pathlib.Path(kit) / sub
        if not folder.is_dir():
            continue
        for f in sorted(folder.glob("*.spice")):
            for _, line in logical_lines(f.read_text(errors="replace")):
                tok = line.split()
                if len(tok) >= 2 and tok[0].lower() == ".subckt" and \
                        tok[1].lower().startswith("sky130_fd_pr__"):
                    found[tok[1].lower()] = len([t for t in tok[2:] if "=" not in t])
    if not found:
        raise CheckError(f"{kit}: no .subckt sky130_fd_pr__* in its continuous/ and rescap/ "
                         f"model files")
    return found


def call_of(line):
    """(nodes, subcircuit) of an instance line: the tokens before the first NAME=VALUE."""
    tok = line.split()
    head = []
    for t in tok[1:]:
        if "=" in t:
            break
        head.append(t)
    if not head:
        return [], ""
    return head[:-1], head[-1].lower()


def check(netlist, top, kit):
    """(findings, summary); CheckError when the check cannot run."""
    path = pathlib.Path(netlist)
    try:
        text = path.read_text()
    except OSError as e:
        raise CheckError(f"cannot read it ({e.strerror})") from e
    if not text.strip():
        raise CheckError("the file is empty")
    lines = logical_lines(text)
    subckts = read_subckts(lines, netlist)
    top = top.lower()
    if top not in subckts:
        raise CheckError(f"no .subckt {top}")
    kit_pins = kit_subckts(kit)

    findings = []
    for no, raw in enumerate(text.splitlines(), 1):
        if "?" in raw:
            findings.append(f"line {no}: '?' (a subcircuit file or an attribute xschem "
                            f"could not resolve): {raw.strip()[:100]}")

    kit_used = {}
    seen = []

    def walk(name, chain):
        if name in chain:
            raise CheckError(f"subcircuit {name} calls itself: {' -> '.join(chain + [name])}")
        if name in seen:
            return
        seen.append(name)
        _, body = subckts[name]
        for no, line in body:
            letter = line[0].upper()
            where = f"line {no} (in .subckt {name})"
            if line.startswith("."):
                findings.append(f"{where}: a control line inside the block: {line[:100]}")
                continue
            if letter in IDEAL:
                findings.append(f"{where}: ideal element ({letter}): {line[:100]}")
                continue
            if letter != "X":
                kind = "a device outside the kit's subcircuits" if letter in DEVICE else \
                    "not a subcircuit call"
                findings.append(f"{where}: {kind} ({letter}): {line[:100]}")
                continue
            nodes, model = call_of(line)
            if not model:
                findings.append(f"{where}: an instance without a subcircuit: {line[:100]}")
                continue
            if model in subckts:
                want = len(subckts[model][0])
                if len(nodes) != want:
                    findings.append(f"{where}: {len(nodes)} nodes for .subckt {model} of "
                                    f"{want} pins: {line[:100]}")
                walk(model, chain + [name])
            elif model in kit_pins:
                if len(nodes) != kit_pins[model]:
                    findings.append(f"{where}: {len(nodes)} nodes for the kit's {model} of "
                                    f"{kit_pins[model]} pins: {line[:100]}")
                kit_used[model] = kit_used.get(model, 0) + 1
            else:
                findings.append(f"{where}: {model} is no subcircuit of the netlist and no "
                                f"kit device: {line[:100]}")

    walk(top, [])
    ndev = sum(len(subckts[s][1]) for s in seen)
    kits = ", ".join(f"{m} {n}" for m, n in sorted(kit_used.items()))
    summary = (f"{len(seen)} subcircuits from .subckt {top}, {ndev} device lines; "
               f"kit device lines: {kits or 'none'}")
    return findings, summary


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="block_netlist.py",
        description="Checks a block's schematic netlist: no '?', and inside .subckt TOP "
                    "only calls of its own subcircuits and of the kit's devices.")
    ap.add_argument("netlist", help="the netlist that tools/netlist.sh wrote")
    ap.add_argument("--top", required=True, help="the block's subcircuit, e.g. irs_amp")
    pdk = os.environ.get("PDK_ROOT") or "/opt/pdk"
    ap.add_argument("--kit", default=os.path.join(pdk, "sky130A", "libs.tech", "combined"),
                    help="the kit's ngspice model folder (default "
                         "$PDK_ROOT/sky130A/libs.tech/combined)")
    args = ap.parse_args(argv)
    try:
        findings, summary = check(args.netlist, args.top, args.kit)
    except CheckError as e:
        print(f"block_netlist: {args.netlist}: {e}: FAIL", file=sys.stderr)
        return 2
    if findings:
        for f in findings:
            print(f"block_netlist: {args.netlist}: {f}", file=sys.stderr)
        print(f"block_netlist: {args.netlist}: {len(findings)} findings: FAIL", file=sys.stderr)
        return 1
    print(f"block_netlist: {args.netlist}: {summary}: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
