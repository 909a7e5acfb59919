"""Helpers of the block tests (tests/py/test_irs_amp_block.py, test_trimdac_block.py): the
tools on PATH, a block's sizes as Tcl reads them, its points drawn in tclsh, its schematic
netlisted by xschem, a netlist's subcircuits, and a sizes file without one entry."""

import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]


def tool(name, block):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH: the {block} block tests cannot run"
    return path


def read_sizes(path, ns, block):
    """{NAME: VALUE} of NS::size, as Tcl reads the file."""
    script = (f"source {{{path}}}\n"
              f"foreach k [lsort [array names {ns}::size]] {{puts \"$k\\t${ns}::size($k)\"}}\n")
    proc = subprocess.run([tool("tclsh", block)], input=script, capture_output=True,
                          text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    return dict(line.split("\t", 1) for line in proc.stdout.splitlines())


def draw(outdir, points, block):
    """points.tcl in tclsh into outdir: the .sym and .spice views (the script beside outdir)."""
    outdir.mkdir(parents=True, exist_ok=True)
    script = outdir.parent / f"draw_{outdir.name}.tcl"
    script.write_text(f"lappend auto_path {{{ROOT / 'lib'}}}\npackage require sicmatch\n"
                      f"sic::outdir {{{outdir}}}\nsource {{{points}}}\n")
    # tclsh FILE exits 1 on an error (from stdin it would go on and exit 0)
    return subprocess.run([tool("tclsh", block), str(script)], capture_output=True, text=True,
                          timeout=120)


def netlist(out, block_dir, name, block):
    tool("xschem", block)
    env = {**os.environ, "HOME": str(out / "home")}
    return subprocess.run([str(ROOT / "tools" / "netlist.sh"), str(block_dir / "xschemrc"),
                           str(out), str(block_dir / f"{name}.sch")],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=120)


def subckts(text):
    """{name: (pins, [device lines])} of a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    out = {}
    for m in re.finditer(r"^\.subckt (\S+)([^\n]*)\n(.*?)^\.ends", joined, re.M | re.S):
        lines = [ln for ln in m.group(3).splitlines() if ln.strip() and not ln.startswith("*")]
        out[m.group(1)] = (m.group(2).split(), lines)
    return out


def without(src, dst, ns, entry):
    """The sizes file src copied to dst without the line of NS::size(entry)."""
    lines = [ln for ln in src.read_text().splitlines(keepends=True)
             if not ln.startswith(f"set {ns}::size({entry}) ")]
    assert len(lines) == len(src.read_text().splitlines()) - 1
    dst.write_text("".join(lines))


class Block:
    """The helpers above bound to one block: tests/py/test_NAME_block.py takes them as
    module names (tool, read_sizes, draw, netlist, without)."""

    def __init__(self, block, ns, top, sizes, points, folder):
        self.block, self.ns, self.top = block, ns, top
        self.sizes, self.points, self.folder = sizes, points, folder

    def tool(self, name):
        return tool(name, self.block)

    def read_sizes(self, path=None):
        """{NAME: VALUE} of NS::size, as Tcl reads the file (default: the block's)."""
        return read_sizes(path or self.sizes, self.ns, self.block)

    def draw(self, outdir, points=None):
        return draw(outdir, points or self.points, self.block)

    def netlist(self, out, block=None, name=None):
        return netlist(out, block or self.folder, name or self.top, self.block)

    def without(self, src, dst, entry):
        without(src, dst, self.ns, entry)
