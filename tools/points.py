#!/usr/bin/env python3
"""The library's cells and the calls that draw them: every parameter point of
lib/points.tcl, then every example parent cell (examples/*/layout.tcl). Read by the
pictures (tools/render_cells.py) and the area table (tools/area_table.py).

    python3 tools/points.py --libdir build/lib            # CELL<TAB>CALL, one line each
    python3 tools/points.py --libdir build/lib --names    # CELL, one line each

A point is a line of lib/points.tcl that calls a drawing command (sic::pair,
sic::mirror, sic::guardring, sic::resarray, sic::caparray, sic::pnparray); a line that
ends in a backslash goes on with the next line.
- A call with -name draws the cell of that name.
- A call without -name draws a cell named from its parameters. Its cell is found among
  the drawn cells of LIBDIR: the one NAME.spice whose header call (its second line,
  `* sic::CMD -option value ...`, the call with every option) is the same command with
  every option of the point at the same value, and whose name no other point takes.
- Either way LIBDIR/CELL.spice must hold the point's options at the same values: a
  drawing of another call is out of date.
An option's value is a word or a {braced} list; lists compare word by word.

An example parent is the -name of the one sic::parent call of examples/DIR/layout.tcl;
its call reads "example parent cell (examples/DIR/layout.tcl)".

| exit | meaning |
| ---- | ------- |
| 0 | every cell found |
| 1 | FAIL, cause on stderr: a missing or unreadable points file or LIBDIR; a line that is no call of a drawing command, a call that does not parse (unbalanced braces, an option without its value, a quote, a backslash, $ or [ inside a line), an option given twice; no point; a cell named twice; an unnamed call matched by no drawn cell or by more than one; a point whose CELL.spice is missing or lacks a header call or holds another value of an option; an example without exactly one sic::parent -name |
| 2 | usage error |
"""

import argparse
import pathlib
import re
import sys

COMMANDS = ("sic::pair", "sic::mirror", "sic::guardring", "sic::resarray",
            "sic::caparray", "sic::pnparray")


class PointsError(Exception):
    """A points file, a drawn cell or an example that cannot be read as a cell."""


def tcl_words(text):
    """Splits one Tcl command into its words: bare words and {braced} words (nested
    braces kept inside). A quote, a backslash, $ or [ is not read: PointsError."""
    words, i, n = [], 0, len(text)
    while i < n:
        if text[i].isspace():
            i += 1
            continue
        if text[i] == "{":
            depth, j = 1, i + 1
            while j < n and depth:
                if text[j] == "{":
                    depth += 1
                elif text[j] == "}":
                    depth -= 1
                j += 1
            if depth:
                raise PointsError(f"unbalanced braces in: {text.strip()}")
            if j < n and not text[j].isspace():
                raise PointsError(f"text after a closing brace in: {text.strip()}")
            words.append(text[i + 1:j - 1])
            i = j
            continue
        j = i
        while j < n and not text[j].isspace():
            if text[j] in "{}":
                raise PointsError(f"unbalanced braces in: {text.strip()}")
            j += 1
        words.append(text[i:j])
        i = j
    for w in words:
        for c in "\"\\$[":
            if c in w:
                raise PointsError(f"'{c}' is not read in a call: {text.strip()}")
    return words


def options(words, line):
    """The options of a call (its words after the command): {option: value}, each value
    a tuple of its list words."""
    rest = words[1:]
    if len(rest) % 2:
        raise PointsError(f"an option without its value: {line}")
    opts = {}
    for k, v in zip(rest[0::2], rest[1::2]):
        if not re.fullmatch(r"-[a-z_]+", k):
            raise PointsError(f"'{k}' is not an option: {line}")
        if k in opts:
            raise PointsError(f"option {k} given twice: {line}")
        opts[k] = tuple(v.split())
    return opts


def logical_lines(path):
    """The lines of a Tcl file, a line ending in a backslash joined with the next,
    without comments and blank lines: [(line number, text)]."""
    try:
        raw = pathlib.Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise PointsError(f"cannot read {path}: {e}")
    out, buf, start = [], "", 0
    for no, line in enumerate(raw, 1):
        if not buf:
            start = no
        if line.endswith("\\"):
            buf += line[:-1] + " "
            continue
        buf += line
        text = buf.strip()
        buf = ""
        if text and not text.startswith("#"):
            out.append((start, text))
    if buf.strip():
        raise PointsError(f"{path}:{start}: the last line ends in a backslash")
    return out


def read_points(path):
    """The calls of a points file: [(line number, call text, command, options)]."""
    points = []
    for no, text in logical_lines(path):
        words = tcl_words(text)
        if words[0] not in COMMANDS:
            raise PointsError(f"{path}:{no}: not a call of a drawing command: {text}")
        points.append((no, " ".join(text.split()), words[0], options(words, text)))
    if not points:
        raise PointsError(f"{path}: no call of a drawing command")
    return points


def drawn_call(spice):
    """The header call of a drawn NAME.spice (its second line): (command, options), or
    None when the file has no such line."""
    try:
        lines = pathlib.Path(spice).read_text().splitlines()
    except (OSError, UnicodeDecodeError):
        return None
    if len(lines) < 2 or not lines[1].startswith("* sic::"):
        return None
    try:
        words = tcl_words(lines[1][2:])
        return words[0], options(words, lines[1])
    except PointsError:
        return None


def matches(cmd, opts, drawn):
    """True when the drawn call is CMD with every option of OPTS at the same value."""
    return drawn is not None and drawn[0] == cmd and all(
        drawn[1].get(k) == v for k, v in opts.items())


def example_parents(examples):
    """The example parent cells: [(cell, call)], one per examples/DIR/layout.tcl in
    name order."""
    out = []
    for layout in sorted(pathlib.Path(examples).glob("*/layout.tcl")):
        names = []
        for _, text in logical_lines(layout):
            if text.startswith("sic::parent "):
                m = re.search(r"(?:^|\s)-name\s+(\w+)", text)
                if m:
                    names.append(m.group(1))
        if len(names) != 1:
            raise PointsError(f"{layout}: {len(names)} sic::parent calls with -name (1 wanted)")
        rel = f"{pathlib.Path(examples).name}/{layout.parent.name}/layout.tcl"
        out.append((names[0], f"example parent cell ({rel})"))
    return out


def cells(points_file, libdir, examples=None):
    """Every cell with its call: [(cell, call)], the points in file order, then the
    example parents. Raises PointsError."""
    libdir = pathlib.Path(libdir)
    if not libdir.is_dir():
        raise PointsError(f"no folder {libdir} (make lib draws it)")
    points = read_points(points_file)
    named = {}
    for no, text, cmd, opts in points:
        if "-name" in opts:
            name = " ".join(opts["-name"])
            if name in named:
                raise PointsError(f"{points_file}:{no}: cell {name} is named twice")
            named[name] = no
    drawn = {p.stem: drawn_call(p) for p in sorted(libdir.glob("*.spice"))}
    out = []
    for no, text, cmd, opts in points:
        where = f"{points_file}:{no}"
        if "-name" in opts:
            name = " ".join(opts["-name"])
        else:
            found = [c for c, d in drawn.items() if c not in named and matches(cmd, opts, d)]
            if len(found) != 1:
                raise PointsError(
                    f"{where}: {len(found)} drawn cells of {libdir} match the call "
                    f"({', '.join(found) or 'none'}; 1 wanted): {text}")
            name = found[0]
        spice = libdir / f"{name}.spice"
        if not spice.is_file():
            raise PointsError(f"{where}: no drawn cell {spice} (make lib draws it)")
        if drawn.get(name) is None:
            raise PointsError(f"{where}: {spice} has no header call on its second line")
        if not matches(cmd, opts, drawn[name]):
            raise PointsError(f"{where}: {spice} was drawn from another call "
                              f"(make lib draws it again): {text}")
        if name in [c for c, _ in out]:
            raise PointsError(f"{where}: cell {name} is named twice")
        out.append((name, text))
    if examples is not None:
        for name, call in example_parents(examples):
            if name in [c for c, _ in out]:
                raise PointsError(f"{examples}: example parent {name} is also a point")
            out.append((name, call))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="The library's cells and their calls.")
    ap.add_argument("--points", default="lib/points.tcl", help="the parameter points")
    ap.add_argument("--examples", default="examples", help="folder of the example parents")
    ap.add_argument("--libdir", default="build/lib", help="folder of the drawn cells")
    ap.add_argument("--names", action="store_true", help="print the cell names only")
    args = ap.parse_args(argv)
    try:
        found = cells(args.points, args.libdir, args.examples)
    except PointsError as e:
        print(f"points: {e}: FAIL", file=sys.stderr)
        return 1
    for name, call in found:
        print(name if args.names else f"{name}\t{call}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
