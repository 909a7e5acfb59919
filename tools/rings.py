#!/usr/bin/env python3
"""Ring and shield check of the cells drawn by sic::guardring, read from their GDS.

    python3 tools/rings.py build/rings/gr_mirror.gds --cell gr_mirror --kind ndiff_psub --shield none
    python3 tools/rings.py --table tools/rings_cells.txt --gdsdir build/rings

Needs KLayout's Python module (klayout.db; the package klayout of requirements.txt).
GDS layers (layer/datatype), as in the kit's
$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc:

| name | GDS | name | GDS | name | GDS |
| ---- | --- | ---- | --- | ---- | --- |
| diff | 65/20 | licon1 | 66/44 | met1 | 68/20 |
| tap | 65/44 | li1 | 67/20 | met2 | 69/20 |
| poly | 66/20 | mcon | 67/44 | met3 | 70/20 |
| nwell | 64/20 | nsdm | 93/44 | psdm | 94/20 |

Terms.
- gates: poly AND diff of the cell, flattened (the wrapped cell's devices).
- the wrapper's own shapes: the shapes of the named cell itself, not of its subcells.
  The rings (tap, licon1, li1, mcon, met1) and the shield plate are taken from these
  only; the wrapped cell's body tap takes no part.
- a ring: a merged tap polygon of the wrapper's own shapes whose bounding box holds the
  bounding box of the gates. Rings are ordered by the area of their box: inner first.
- a closed loop (of tap, li1 or met1): a merged polygon with a hole that holds every gate.
- the sides of a ring: the four parts of the ring's box beyond the gates' box: bottom
  and top (full width), left and right (between the gates' bottom and top).

Rules. Each kind (pdiff_nwell, ndiff_psub) has two rings.

| rule | passes when |
| ---- | ----------- |
| rings | exactly 2 rings; each is a closed loop; the inner ring's outline lies in a hole of the outer ring |
| contacts | for each ring: on each of its 4 sides >= 1 licon1 cut inside the ring's tap; every such cut inside li1; the li1 polygons over the cuts form a closed loop; on each of the 4 sides >= 1 mcon cut inside that li1; every such mcon inside met1; the met1 polygons over them form a closed loop |
| diffusion | pdiff_nwell: inner n-tap in nwell, outer p-tap outside nwell; ndiff_psub: inner p-tap outside nwell, outer n-tap in nwell |
| shield | the expected metal (met1, met2 or met3) of the wrapper's own shapes covers every gate; no other of met1, met2, met3 of the wrapper's own shapes overlaps a gate (with -shield none: none of the three) |

n-tap: the ring's tap lies inside nsdm (flattened) and meets no psdm. p-tap: inside psdm,
meets no nsdm. In nwell: inside nwell (flattened); outside nwell: meets no nwell.
With other than 2 rings, contacts and diffusion are not judged and fail.

Output: one line per cell and rule, then one line per cell with its verdict; with
--table a last line for all cells. Each line ends with PASS or FAIL. A check that
cannot run prints its cause on stderr, ending with FAIL.

| exit | meaning |
| ---- | ------- |
| 0 | PASS: every rule of every cell passes |
| 1 | FAIL: a rule failed |
| 2 | FAIL, the check cannot run: the klayout module does not import; missing, empty or unreadable GDS; no such cell; no gate in the cell; an unknown kind or shield; a table line that does not parse, a cell named twice, an empty table; a usage error; a crash |

With --table every cell is checked; the exit is 2 when a cell could not be checked,
else 1 when a cell failed a rule.
"""

import argparse
import os
import sys

try:
    import klayout.db as db
except Exception as e:  # without KLayout's module the check cannot run: exit 2, not 1
    print(f"rings: cannot run: the klayout Python module does not import "
          f"({type(e).__name__}: {e}); install it from requirements.txt: FAIL", file=sys.stderr)
    sys.exit(2)

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
SHIELD_METALS = ("met1", "met2", "met3")
SHIELDS = SHIELD_METALS + ("none",)

# The two rings of each kind, inner first: (tap type, in nwell).
KINDS = {
    "pdiff_nwell": (("n-tap", True), ("p-tap", False)),
    "ndiff_psub": (("p-tap", False), ("n-tap", True)),
}
RING_NAMES = ("inner", "outer")
SIDES = ("bottom", "top", "left", "right")


class CheckError(Exception):
    """The check cannot run on this input."""


def read_table(path):
    """The table of expected cells: lines `cell kind shield`, # starts a comment."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such table")
    try:
        with open(path, encoding="utf-8") as f:
            lines = f.readlines()
    except (OSError, UnicodeDecodeError) as e:
        raise CheckError(f"{path}: not readable as UTF-8 text: {e}")
    rows = []
    seen = set()
    for n, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 3:
            raise CheckError(f"{path}:{n}: {len(text)} fields, 3 expected (cell kind shield)")
        cell, kind, shield = text
        check_kind(kind, shield)
        if cell in seen:
            raise CheckError(f"{path}:{n}: cell {cell} named twice")
        seen.add(cell)
        rows.append((cell, kind, shield))
    if not rows:
        raise CheckError(f"{path}: no cell in the table")
    return rows


def check_kind(kind, shield):
    if kind not in KINDS:
        raise CheckError(f"unknown kind {kind} (kinds: {', '.join(KINDS)})")
    if shield not in SHIELDS:
        raise CheckError(f"unknown shield {shield} (shields: {', '.join(SHIELDS)})")


def load(gds, cell_name):
    """The layout of GDS and its cell CELL_NAME."""
    if not os.path.isfile(gds):
        raise CheckError(f"{gds}: no such file")
    if os.path.getsize(gds) == 0:
        raise CheckError(f"{gds}: empty file")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as e:
        raise CheckError(f"{gds}: not readable as a layout: {e}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        names = sorted(c.name for c in layout.each_cell())
        raise CheckError(f"{gds}: no cell {cell_name} (cells: {' '.join(names) or 'none'})")
    return layout, cell


class Cell:
    """The regions of one cell: flat (with its subcells) and own (its own shapes)."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.index = {}
        for name, (lay, dt) in LAYERS.items():
            self.index[name] = layout.layer(db.LayerInfo(lay, dt))

    def flat(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.index[name])).merged()

    def own(self, name):
        return db.Region(self.cell.shapes(self.index[name])).merged()

    def um(self, v):
        return f"{v * self.dbu:.3f}"


def polygons(region):
    return [p for p in region.merged().each()]


def holds(poly, gates):
    """True when a hole of POLY holds every gate."""
    for i in range(poly.holes()):
        hole = db.Region(db.Polygon(list(poly.each_point_hole(i))))
        if (gates - hole).is_empty():
            return True
    return False


def box_holds(outer, inner):
    """True when box OUTER holds box INNER."""
    return (outer.left <= inner.left and outer.bottom <= inner.bottom
            and outer.right >= inner.right and outer.top >= inner.top)


def closed_loops(region, gates):
    """The merged polygons of REGION that are closed loops around every gate."""
    return [p for p in polygons(region) if holds(p, gates)]


def side_bands(ring_box, gbox):
    """The four sides of a ring (box RING_BOX) around the gates' box GBOX, as regions."""
    x0, y0, x1, y1 = ring_box.left, ring_box.bottom, ring_box.right, ring_box.top
    g0, h0, g1, h1 = gbox.left, gbox.bottom, gbox.right, gbox.top
    boxes = {
        "bottom": db.Box(x0, y0, x1, h0),
        "top": db.Box(x0, h1, x1, y1),
        "left": db.Box(x0, h0, g0, h1),
        "right": db.Box(g1, h0, x1, h1),
    }
    return {s: db.Region(b) for s, b in boxes.items() if not b.empty() and b.area() > 0}


def per_side(cuts, bands):
    """Cut count per side; a side with no band counts 0."""
    return [cuts.overlapping(bands[s]).count() if s in bands else 0 for s in SIDES]


def rings_found(rings):
    return f"{len(rings)} ring{'' if len(rings) == 1 else 's'} around the gates"


def rule_rings(c, rings, gates, n_expected):
    """(line, ok) of the rings rule."""
    parts = []
    ok = len(rings) == n_expected
    names = RING_NAMES
    if len(rings) != n_expected:
        parts.append(f"{rings_found(rings)}, {n_expected} expected")
        names = [f"ring {i + 1}" for i in range(len(rings))]
    for name, ring in zip(names, rings):
        closed = holds(ring, gates)
        ok = ok and closed
        parts.append(f"{name} {'closed' if closed else 'open'}")
    if len(rings) == n_expected:
        inner, outer = rings[0], rings[1]
        hull = db.Region(db.Polygon(list(inner.each_point_hull())))
        nested = any((hull - db.Region(db.Polygon(list(outer.each_point_hole(i))))).is_empty()
                     for i in range(outer.holes()))
        ok = ok and nested
        parts.append("nested" if nested else "not nested (inner ring outside the outer ring's hole)")
    return ", ".join(parts), ok


def ring_contacts(c, ring, gates, own):
    """(text, ok) of the contacts rule for one ring."""
    gbox = gates.bbox()
    tap = db.Region(ring)
    bands = side_bands(ring.bbox(), gbox)
    licon = own["licon1"].inside(tap)
    n_licon = per_side(licon, bands)
    li_over = own["li1"].interacting(licon)
    licon_bare = (licon - own["li1"]).count()
    li_loop = bool(closed_loops(li_over, gates)) if not li_over.is_empty() else False
    mcon = own["mcon"].inside(li_over) if not li_over.is_empty() else db.Region()
    n_mcon = per_side(mcon, bands)
    m1_over = own["met1"].interacting(mcon)
    mcon_bare = (mcon - own["met1"]).count()
    m1_loop = bool(closed_loops(m1_over, gates)) if not m1_over.is_empty() else False
    ok = (min(n_licon) >= 1 and licon_bare == 0 and li_loop
          and min(n_mcon) >= 1 and mcon_bare == 0 and m1_loop)
    text = (f"licon1 {'/'.join(map(str, n_licon))}"
            f"{f' ({licon_bare} off li1)' if licon_bare else ''}, "
            f"li1 loop {'closed' if li_loop else 'open'}, "
            f"mcon {'/'.join(map(str, n_mcon))}"
            f"{f' ({mcon_bare} off met1)' if mcon_bare else ''}, "
            f"met1 loop {'closed' if m1_loop else 'open'}")
    return text, ok


def rule_contacts(c, rings, gates, own, n_expected):
    if len(rings) != n_expected:
        return f"not judged: {rings_found(rings)}, {n_expected} expected", False
    parts = []
    ok = True
    for name, ring in zip(RING_NAMES, rings):
        text, good = ring_contacts(c, ring, gates, own)
        ok = ok and good
        parts.append(f"{name} {text}")
    return "; ".join(parts) + " (cuts per side bottom/top/left/right)", ok


def tap_type(ring, flat):
    tap = db.Region(ring)
    n_in = (tap - flat["nsdm"]).is_empty() and (tap & flat["psdm"]).is_empty()
    p_in = (tap - flat["psdm"]).is_empty() and (tap & flat["nsdm"]).is_empty()
    kind = "n-tap" if n_in else "p-tap" if p_in else "tap of mixed or no implant"
    if (tap - flat["nwell"]).is_empty():
        well = "in nwell"
    elif (tap & flat["nwell"]).is_empty():
        well = "outside nwell"
    else:
        well = "partly in nwell"
    return kind, well


def rule_diffusion(c, rings, kind, flat, n_expected):
    if len(rings) != n_expected:
        return f"not judged: {rings_found(rings)}, {n_expected} expected", False
    parts = []
    ok = True
    for name, ring, (want_tap, want_well) in zip(RING_NAMES, rings, KINDS[kind]):
        found_tap, found_well = tap_type(ring, flat)
        want = f"{want_tap} {'in nwell' if want_well else 'outside nwell'}"
        found = f"{found_tap} {found_well}"
        good = found == want
        ok = ok and good
        parts.append(f"{name} {found}" + ("" if good else f" (expected {want})"))
    return ", ".join(parts), ok


def rule_shield(c, gates, shield, own):
    n_gates = gates.count()
    parts = []
    ok = True
    if shield == "none":
        parts.append("none expected")
    else:
        plate = own[shield]
        under = gates.inside(plate).count()
        short = gates - plate
        good = short.is_empty()
        ok = ok and good
        text = f"{shield} covers {under} of {n_gates} gates"
        if not good:
            b = short.bbox()
            text += (f" (uncovered {short.area() * c.dbu * c.dbu:g} um2 in box "
                     f"{c.um(b.left)},{c.um(b.bottom)} {c.um(b.right)},{c.um(b.top)} um)")
        parts.append(text)
    others = [m for m in SHIELD_METALS if m != shield]
    over = {m: gates.overlapping(own[m]).count() for m in others}
    found = [f"{m} over {n} gates" for m, n in over.items() if n]
    if found:
        ok = False
        parts.append("unexpected plate: " + ", ".join(found))
    else:
        parts.append(f"no {', '.join(others)} over the gates")
    return ", ".join(parts), ok


def check_cell(gds, cell_name, kind, shield):
    """Prints the rule lines of one cell; returns True when every rule passes.
    Raises CheckError when the check cannot run."""
    check_kind(kind, shield)
    layout, cell = load(gds, cell_name)
    c = Cell(layout, cell)
    flat = {name: c.flat(name) for name in ("diff", "poly", "nwell", "nsdm", "psdm")}
    own = {name: c.own(name) for name in ("tap", "licon1", "li1", "mcon") + SHIELD_METALS}
    gates = (flat["poly"] & flat["diff"]).merged()
    if gates.is_empty():
        raise CheckError(f"{gds}: cell {cell_name}: no gate (poly AND diff)")
    gbox = gates.bbox()
    rings = [p for p in polygons(own["tap"]) if box_holds(p.bbox(), gbox)]
    rings.sort(key=lambda p: (p.bbox().area(), p.bbox().left, p.bbox().bottom))
    n_expected = len(KINDS[kind])
    results = [
        ("rings", *rule_rings(c, rings, gates, n_expected)),
        ("contacts", *rule_contacts(c, rings, gates, own, n_expected)),
        ("diffusion", *rule_diffusion(c, rings, kind, flat, n_expected)),
        ("shield", *rule_shield(c, gates, shield, own)),
    ]
    failed = 0
    for rule, text, ok in results:
        failed += not ok
        print(f"{cell_name}: {rule}: {text}: {'PASS' if ok else 'FAIL'}")
    print(f"{cell_name}: {kind} shield {shield}, {gates.count()} gates, "
          f"{len(results)} rules, {failed} failed: {'PASS' if failed == 0 else 'FAIL'}")
    return failed == 0


def main(argv=None):
    ap = argparse.ArgumentParser(description="Ring and shield check of sic::guardring cells (GDS).")
    ap.add_argument("gds", nargs="?", help="GDS file of one cell (with --cell --kind --shield)")
    ap.add_argument("--cell", help="cell name in the GDS")
    ap.add_argument("--kind", help="pdiff_nwell or ndiff_psub")
    ap.add_argument("--shield", help="met1, met2, met3 or none")
    ap.add_argument("--table", help="table of cells: lines `cell kind shield`")
    ap.add_argument("--gdsdir", help="folder of CELL.gds for each cell of --table")
    try:
        a = ap.parse_args(argv)
    except SystemExit as e:
        return 2 if e.code else 0
    try:
        if a.table:
            if a.gds or a.cell or a.kind or a.shield or not a.gdsdir:
                raise CheckError("usage: --table FILE --gdsdir DIR, and no GDS, --cell, --kind, --shield")
            jobs = [(os.path.join(a.gdsdir, f"{cell}.gds"), cell, kind, shield)
                    for cell, kind, shield in read_table(a.table)]
        else:
            if not (a.gds and a.cell and a.kind and a.shield) or a.gdsdir:
                raise CheckError("usage: GDS --cell NAME --kind KIND --shield SHIELD")
            jobs = [(a.gds, a.cell, a.kind, a.shield)]
    except CheckError as e:
        print(f"rings: cannot run: {e}: FAIL", file=sys.stderr)
        return 2
    failed = 0
    not_run = 0
    for gds, cell, kind, shield in jobs:
        try:
            ok = check_cell(gds, cell, kind, shield)
        except CheckError as e:
            print(f"{cell}: cannot run: {e}: FAIL", file=sys.stderr)
            not_run += 1
            continue
        except Exception as e:  # a crash is never a pass
            print(f"{cell}: cannot run: {type(e).__name__}: {e}: FAIL", file=sys.stderr)
            not_run += 1
            continue
        failed += not ok
    if len(jobs) > 1:
        verdict = "PASS" if failed == 0 and not_run == 0 else "FAIL"
        print(f"rings: {len(jobs)} cells, {failed} failed, {not_run} not run: {verdict}")
    if not_run:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
