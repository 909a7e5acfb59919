#!/usr/bin/env python3
"""Centroid check of a matched cell, read from its Magic extraction (NAME.ext).

    python3 tools/centroid.py build/ext/inp.ext --side DA --side DB
    python3 tools/centroid.py build/ext/res_gain.ext --side 'R1_*' --side 'R2_*'
    python3 tools/centroid.py build/ext/pnp_1in24.ext --side E1 --side E24

Classes. Four kinds of device records take part:
  MOS        classes fet, mosfet, asymmetric, msubckt (of a model that is no pnp);
             terminals: gate, diffusions;
  resistor   classes devres, rsubckt; terminals: body, two ends;
  capacitor  classes devcap, devcaprev, csubckt; terminals: top plate, bottom plate;
  bipolar    class bjt; class msubckt of a pnp model (a model name holding _pnp_ or
             ending in _pnp); terminals: base, emitter, collector.
Records of other classes (diodes, subckt, vsource, veriloga) are parsed and take no
part. The matched devices of one run are of one kind.

Bipolar records, measured with Magic 8.3.629 on the sky130A units of sic::pnparray
(sky130_fd_pr__pnp_05v5_W3p40L3p40):
| style          | record                                                          |
| -------------- | --------------------------------------------------------------- |
| ngspice()      | device msubckt MODEL xl yl xh yh "None" BASE EMITTER COLLECTOR  |
| ngspice(orig)  | device bjt MODEL xl yl xh yh L W COLLECTOR BASE EMITTER         |
BASE, EMITTER and COLLECTOR are terminal triples (net, length, attributes); in the
bjt record COLLECTOR is the substrate token. The msubckt record carries no l= or w=.
The kit's tech file declares the pnp as an msubcircuit in the other ngspice variants
too ((si), (hrhc), (lrhc), (hrlc), (lrlc)). An msubckt record of a model without
_pnp_ is a MOS record.

Sides. A side is a net name or a net pattern. A side that holds * or ? is a pattern
(fnmatch, case-sensitive: * any string, ? one character, [...] one of a set); any
other side matches one net name exactly. A side matches a net when it matches the
net's name or a name that an `equiv` line makes equal to it. The terminals that
place a device:
  MOS        its diffusions. When no side matches a diffusion net of any MOS of the
             cell, the sides name gate nets and a device goes to its gate's side;
             when one does (drain sides: a pair's DA DB, a mirror's D0 D1 ...), the
             gate places no device;
  resistor   its two ends (the body is a node of its own, named a_X_Y#);
  capacitor  its top and bottom plates;
  bipolar    its emitter (the base and the collector are common to the array).
A device matched by two sides (two of its terminals on two sides' nets, or one net
matched by two sides) cannot be placed and fails the check. A device that is no dummy
and is matched by no side fails the check when the matched devices are of its kind,
for every kind: the sides must cover the row or the array (a mirror's branch left out
of the sides fails, as a resistor group left out does).

Dummies are excluded.
  MOS        a device whose gate is on its source or body net: the gate is on the
             body (substrate) net, or on a diffusion terminal whose net is matched by
             no side. Magic does not tell source from drain of a symmetric MOS, so a
             gate on a side net's diffusion is taken as a diode connection (a
             mirror's reference), not as a dummy.
  resistor   a device whose two ends are on one net (for example both heads on SUB).
  capacitor  a device whose two plates are on one net (for example both on BOT).
  bipolar    a unit whose emitter is on its base net (sic::pnparray's dummies: B).

Location. Each device is located at the (xl, yl) of the 1x1 box of its `device`
record: the lower-left corner of the leftmost tile (of those, the lowest) of its
device region. Measured with Magic 8.3.629 on sky130A cells: a resistor unit and a
capacitor unit moved up by 20 and 40 units moved their records by the same; a notch
added at the left of a channel, a resistor body or a capacitor plate, above its
bottom, moved the record to the notch's lower-left corner; a notch at the bottom
right left it in place.
  MOS        the channel (gate region);
  resistor   the ppolyres body, between the heads; for a rectangular body its
             lower-left corner;
  capacitor  the mimcap plate with its mimcapcontact; for a rectangular plate its
             lower-left corner.
  bipolar    the base region (Magic type pnp); for sic::pnparray's square base its
             lower-left corner: the records of pnp_1in24 lie at 1.000 um + k x 7.720
             um (200 + 1544 k units) in x and in y, the corners of the drawn bases.
Every device is taken the same way; the matched devices must have one size, else
corners do not compare and the check fails:
  MOS        one channel length and width (l=, w=);
  resistor   one model, one l= (and w= where given);
  capacitor  one model, one w= and l=;
  bipolar    one model (it names the emitter: W3p40L3p40), one L and W (bjt).

Units. The `scale R C D` line gives D, the length of one unit: D centimicrons by
ext(5). sky130's extraction styles other than ngspice(si) set `lambda 1E6` so that
ext2spice writes microns; there D carries a factor 1e6 (0.005 um: D = 500000).

Centroid. A side's centroid is the mean (x, y) of its devices' locations.

Pitch.
  MOS        the finger pitch: the smallest nonzero distance along the row (x)
             between two matched fingers.
  resistor   the unit pitch: the smallest nonzero Euclidean distance between the
             locations of two matched units (in one row: the row pitch; in a grid:
             the smaller of the row and column pitches).
  capacitor  as for resistors.
  bipolar    as for resistors (in a grid: the smaller of the row and column pitches).
Comparisons.
  MOS        each side with the first: a mirror's branches are judged against its
             reference, which the first side names (D0); the branches are not
             compared with each other. For a pair (two sides) this is the one pair.
  resistor   every pair of sides, in the order given (1-2, 1-3, ..., 2-3, ...): no
  capacitor  side is a reference, and the verdict does not depend on the order of
  bipolar    the sides.
Limit. A comparison passes when the Euclidean distance between the two centroids is
at most pitch + 0.005 um (one grid step); the cell passes when every comparison does.
The distance takes x and y: a MOS array of rows (sic::mirror -rows) is held to the
finger pitch in y as well, which is less than its row pitch (cases mos_y_at_limit,
mos_y_past_limit: 0.875 um in y alone passes, 0.880 um fails, pitch 0.870 um).

Output: one line per comparison, ending with PASS or FAIL; with more than two sides
a last line gives the verdict of the cell ("N sides against FIRST" for MOS, "N pairs
of M sides" for arrays, then the count past the limit). A check that cannot run
prints its cause on stderr, ending with FAIL.

| exit | meaning |
| ---- | ------- |
| 0 | PASS: every compared pair of centroids within pitch + 0.005 um (MOS: each side against the first; arrays: every pair of sides) |
| 1 | FAIL: a compared pair past that limit |
| 2 | FAIL, the check cannot run: missing or empty file; no device record; a device or fet line that does not parse (fields, integers, quotes, class, an empty device box, terminal triples, l= and w= of a MOS (both required), terminal count of a resistor, capacitor or bipolar, l= and w= that are not integers); no scale line, a second one, one that does not parse (not three values; a length that is no positive number), or one of no known length convention; a subcell (`use`: flat cells only); fewer than two sides, a side given twice, two net-name sides on one net (the same name or names made equal by `equiv`); a side that matches no device; a device matched by two sides; a device of the matched kind (MOS, resistor, capacitor or bipolar) that is no dummy and in no side; matched devices of two kinds; matched devices of unequal size; all matched devices at one x (MOS) or at one location (resistor, capacitor, bipolar): no pitch |
"""

import argparse
import fnmatch
import math
import os
import re
import sys

GRID_UM = 0.005
CENTIMICRON_UM = 0.01

# Device classes of Magic's extractor (extDevTable). Every class carries its own
# region's node as its first terminal: the gate of a MOS, the body of a resistor, the
# top plate of a capacitor.
MOS_CLASSES = ("fet", "mosfet", "asymmetric", "msubckt")
RES_CLASSES = ("devres", "rsubckt")
CAP_CLASSES = ("devcap", "devcaprev", "csubckt")
BJT_CLASSES = ("bjt",)
# an msubckt record of a pnp model is a bipolar (sky130_fd_pr__pnp_05v5_W3p40L3p40)
PNP_MODEL = re.compile(r"_pnp(_|$)")
OTHER_CLASSES = ("vsource", "diode", "pdiode", "ndiode", "subckt", "dsubckt",
                 "veriloga")
KNOWN_CLASSES = MOS_CLASSES + RES_CLASSES + CAP_CLASSES + BJT_CLASSES + OTHER_CLASSES
# Optional substrate token before the terminal triples (efBuildDevice).
OPTIONAL_SUBSTRATE = ("devres", "devcap", "devcaprev", "rsubckt", "csubckt",
                      "msubckt", "subckt", "diode", "ndiode", "pdiode")

KIND_NAME = {"mos": "MOS", "res": "resistor", "cap": "capacitor", "bjt": "bipolar"}
PLURAL = {"mos": "MOS fingers", "res": "resistors", "cap": "capacitors", "bjt": "bipolars"}
# the size parameters that must agree among the matched devices of a kind
SIZE_KEYS = {"mos": ("l", "w"), "res": ("model", "l", "w"), "cap": ("model", "w", "l"),
             "bjt": ("model", "l", "w")}
GLOB_CHARS = "*?"


class CheckError(Exception):
    """The check cannot run on this input."""


def tokens(line, lineno):
    """Splits one .ext line as Magic's reader does: blanks separate tokens, double
    quotes group, a backslash takes the next character literally."""
    out = []
    i, n = 0, len(line)
    while i < n:
        while i < n and line[i].isspace():
            i += 1
        if i >= n:
            break
        tok = []
        quoted = False
        while i < n:
            c = line[i]
            if quoted:
                if c == '"':
                    quoted = False
                    i += 1
                    continue
            else:
                if c.isspace():
                    break
                if c == '"':
                    quoted = True
                    i += 1
                    continue
            if c == "\\" and i + 1 < n:
                i += 1
                c = line[i]
            tok.append(c)
            i += 1
        if quoted:
            raise CheckError(f"line {lineno}: unterminated quote")
        out.append("".join(tok))
    return out


def logical_lines(text):
    """Yields (line number, tokens) for each record: a line ending in a backslash
    joins the next; blank lines and lines starting with # are skipped."""
    buf, start = "", None
    for lineno, raw in enumerate(text.splitlines(), 1):
        if start is None:
            start = lineno
        if raw.endswith("\\"):
            buf += raw[:-1]
            continue
        buf += raw
        line, first = buf, start
        buf, start = "", None
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        yield first, line


def to_int(tok, what, lineno):
    try:
        return int(tok)
    except ValueError:
        raise CheckError(f"line {lineno}: {what} is not an integer: {tok!r}") from None


class Device:
    def __init__(self, lineno, cls, model, x, y, sub, terms, params):
        self.lineno = lineno
        self.cls = cls
        self.model = model
        self.x = x          # units, lower-left corner of the device region's leftmost tile
        self.y = y
        self.sub = sub      # substrate (body) net or None
        self.terms = terms  # [net, ...]; the device region's own node first
        self.params = params

    @property
    def kind(self):
        if self.cls in BJT_CLASSES or (self.cls == "msubckt" and PNP_MODEL.search(self.model)):
            return "bjt"
        if self.cls in MOS_CLASSES:
            return "mos"
        if self.cls in RES_CLASSES:
            return "res"
        if self.cls in CAP_CLASSES:
            return "cap"
        return None

    @property
    def mos(self):
        return self.kind == "mos"

    @property
    def placing(self):
        """The terminals whose nets place the device in a side: the diffusions of a
        MOS, the two ends of a resistor, both plates of a capacitor, the emitter of a
        bipolar."""
        if self.kind in ("mos", "res"):
            return self.terms[1:]
        if self.kind == "cap":
            return self.terms
        if self.kind == "bjt":
            return self.terms[1:2]
        return []

    def size(self):
        values = {"model": self.model, **self.params}
        return tuple(values.get(k) for k in SIZE_KEYS[self.kind])

    def describe(self, unit):
        return (f"line {self.lineno}: {KIND_NAME[self.kind]} {self.model} at "
                f"({self.x * unit:.3f}, {self.y * unit:.3f}) um")


def parse_device(argv, lineno):
    """Parses one `device` (or old-style `fet`) record into a Device. The fields follow
    Magic's reader (extflat/EFread.c, efBuildDevice):
      device CLASS MODEL xl yl xh yh [L W SUB] [key=value ...] [SUB] (NET LEN ATTRS)...
    A bipolar: msubckt (pnp model) with "None", base, emitter, collector; bjt with L W
    COLLECTOR, base, emitter.
    """
    if argv[0] == "fet":
        # fet MODEL xl yl xh yh AREA PERIM SUB (NET LEN ATTRS)...
        if len(argv) < 9:
            raise CheckError(f"line {lineno}: fet record with {len(argv)} fields")
        cls, model, box, rest = "fet", argv[1], argv[2:6], argv[6:]
    else:
        if len(argv) < 7:
            raise CheckError(f"line {lineno}: device record with {len(argv)} fields")
        cls, model, box, rest = argv[1], argv[2], argv[3:7], argv[7:]
    if cls not in KNOWN_CLASSES:
        raise CheckError(f"line {lineno}: unknown device class {cls!r}")
    xl, yl, xh, yh = (to_int(t, "device location", lineno) for t in box)
    if xh <= xl or yh <= yl:
        raise CheckError(f"line {lineno}: device box {xl} {yl} {xh} {yh} is empty")

    sub = None
    params = {}
    if cls == "fet":
        to_int(rest[0], "fet area", lineno)
        to_int(rest[1], "fet perimeter", lineno)
        sub, i = rest[2], 3
    elif cls in ("mosfet", "asymmetric", "bjt"):
        if len(rest) < 3:
            raise CheckError(f"line {lineno}: {cls} record without L, W and substrate")
        params["l"] = str(to_int(rest[0], "device length", lineno))
        params["w"] = str(to_int(rest[1], "device width", lineno))
        sub, i = rest[2], 3
    elif cls in ("devres", "devcap", "devcaprev") and model != "None":
        i = 2
    elif cls in ("vsource", "veriloga"):
        i = 1
    else:
        i = 0
    while i < len(rest) and "=" in rest[i]:
        key, _, value = rest[i].partition("=")
        params[key] = value
        i += 1
    if cls in OPTIONAL_SUBSTRATE and (len(rest) - i) % 3 == 1:
        sub, i = rest[i], i + 1
    if sub == "None":
        sub = None
    triples = rest[i:]
    if len(triples) % 3 != 0 or not triples:
        raise CheckError(f"line {lineno}: terminals are not name/length/attributes "
                         f"triples ({len(triples)} fields left)")
    terms = []
    for k in range(0, len(triples), 3):
        net, length, _attrs = triples[k:k + 3]
        to_int(length, f"terminal {net} length", lineno)
        terms.append(net)
    dev = Device(lineno, cls, model, xl, yl, sub, terms, params)
    if dev.mos:
        if len(terms) < 3:
            raise CheckError(f"line {lineno}: MOS record with {len(terms)} terminals "
                             "(gate and two diffusions expected)")
        for key in ("l", "w"):
            if cls != "fet" and key not in params:
                raise CheckError(f"line {lineno}: MOS record without {key}=")
            if key in params:
                to_int(params[key], f"{key}=", lineno)
    elif dev.kind == "res":
        if len(terms) != 3:
            raise CheckError(f"line {lineno}: resistor record with {len(terms)} terminals "
                             "(body and two ends expected)")
    elif dev.kind == "cap":
        if len(terms) < 2:
            raise CheckError(f"line {lineno}: capacitor record with {len(terms)} "
                             "terminals (top and bottom plate expected)")
    elif dev.kind == "bjt":
        if cls in BJT_CLASSES:
            if len(terms) != 2 or sub is None:
                raise CheckError(f"line {lineno}: bipolar record (class bjt) with "
                                 f"{len(terms)} terminals and substrate {sub or 'None'} "
                                 "(base and emitter, the collector as substrate expected)")
        elif len(terms) != 3:
            raise CheckError(f"line {lineno}: bipolar record with {len(terms)} terminals "
                             "(base, emitter and collector expected)")
    if dev.kind in ("res", "cap"):
        for key in ("l", "w"):
            if key in params:
                to_int(params[key], f"{key}=", lineno)
    return dev


class Extraction:
    def __init__(self):
        self.tech = ""
        self.style = ""
        self.scale = None
        self.devices = []
        self.parent = {}

    def alias(self, a, b):
        ra, rb = self.root(a), self.root(b)
        if ra != rb:
            self.parent[ra] = rb

    def root(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def unit_um(self):
        """um per unit of the file's coordinates, from its scale line."""
        if self.scale is None:
            raise CheckError("no scale line")
        um = self.scale * CENTIMICRON_UM
        if (self.tech.startswith("sky130") and self.style.startswith("ngspice")
                and "(si)" not in self.style):
            um /= 1e6
        if not 1e-4 <= um <= 1.0:
            raise CheckError(f"scale {self.scale:g} (tech {self.tech or '?'}, style "
                             f"{self.style or '?'}) gives {um:g} um per unit: "
                             "no known length convention")
        return um


def read_ext(path):
    if not os.path.isfile(path):
        raise CheckError("no such file")
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise CheckError(f"cannot read: {e}") from None
    if not text.strip():
        raise CheckError("empty file")
    ext = Extraction()
    for lineno, line in logical_lines(text):
        argv = tokens(line, lineno)
        key = argv[0]
        if key in ("device", "fet"):
            ext.devices.append(parse_device(argv, lineno))
        elif key == "scale":
            if ext.scale is not None:
                raise CheckError(f"line {lineno}: a second scale line")
            if len(argv) != 4:
                raise CheckError(f"line {lineno}: scale line with {len(argv) - 1} values")
            try:
                ext.scale = float(argv[3])
            except ValueError:
                raise CheckError(f"line {lineno}: scale length {argv[3]!r} "
                                 "is not a number") from None
            if not ext.scale > 0:
                raise CheckError(f"line {lineno}: scale length {argv[3]} is not positive")
        elif key == "tech" and len(argv) > 1:
            ext.tech = argv[1]
        elif key == "style" and len(argv) > 1:
            ext.style = argv[1]
        elif key == "equiv" and len(argv) == 3:
            ext.alias(argv[1], argv[2])
        elif key == "use":
            raise CheckError(f"line {lineno}: the cell places subcell {argv[1]}: "
                             "the check reads flat cells only")
    if not ext.devices:
        raise CheckError("no device records")
    return ext


def is_pattern(side):
    return any(c in side for c in GLOB_CHARS)


class SideMatcher:
    """Which sides match a net: by its name or by a name equal to it (`equiv`)."""

    def __init__(self, ext, sides):
        self.ext = ext
        self.sides = sides
        names = set(ext.parent) | set(ext.parent.values())
        for d in ext.devices:
            names.update(d.terms)
        self.names = {}
        for n in names:
            self.names.setdefault(ext.root(n), set()).add(n)
        self.cache = {}

    def __call__(self, net):
        """The sides that match net, in the order given."""
        r = self.ext.root(net)
        if r not in self.cache:
            names = self.names.get(r, {net})
            self.cache[r] = [s for s in self.sides
                             if any(fnmatch.fnmatchcase(n, s) if is_pattern(s) else n == s
                                    for n in names)]
        return self.cache[r]


def check(path, sides):
    """Returns (lines, passed). Raises CheckError when the check cannot run."""
    if len(sides) < 2:
        raise CheckError(f"sides given: {len(sides)}; the check compares two or more")
    if len(set(sides)) != len(sides):
        raise CheckError(f"a side is given twice: {' '.join(sides)}")
    ext = read_ext(path)
    unit = ext.unit_um()
    named = {}
    for s in sides:
        if is_pattern(s):
            continue
        r = ext.root(s)
        if r in named:
            raise CheckError(f"sides {named[r]} and {s} are one net")
        named[r] = s
    sides_of = SideMatcher(ext, sides)

    def one_side(d, net):
        hit = sides_of(net)
        if len(hit) > 1:
            raise CheckError(f"{d.describe(unit)}: net {net} is matched by sides "
                             f"{' and '.join(hit)}")
        return hit[0] if hit else None

    # MOS sides name diffusion nets (drains) when a side matches any MOS's diffusion
    # net; then the gate places no device. Else the sides name gate nets.
    by_gate = not any(one_side(d, t) for d in ext.devices if d.mos for t in d.placing)
    members = {s: [] for s in sides}
    dummies = {s: 0 for s in sides}
    ndummy = 0
    stray = []
    for d in ext.devices:
        if d.kind is None:
            continue
        placing = [one_side(d, t) for t in d.placing]
        hit = sorted({s for s in placing if s}, key=sides.index)
        roots = [ext.root(t) for t in d.placing]
        if d.mos:
            gate = ext.root(d.terms[0])
            body = ext.root(d.sub) if d.sub is not None else None
            gate_side = one_side(d, d.terms[0])
            touched = hit or ([gate_side] if gate_side and by_gate else [])
            dummy = gate == body or (gate in roots and gate_side is None)
        elif d.kind == "bjt":
            touched = hit
            dummy = ext.root(d.terms[1]) == ext.root(d.terms[0])
        else:
            touched = hit
            dummy = len(set(roots)) == 1
        if dummy:
            ndummy += 1
            for s in touched:
                dummies[s] += 1
            continue
        if not touched:
            stray.append(d)
            continue
        if len(hit) > 1:
            if d.mos:
                raise CheckError(f"line {d.lineno}: device at ({d.x * unit:.3f}, "
                                 f"{d.y * unit:.3f}) um has diffusions on sides "
                                 f"{' and '.join(hit)}")
            raise CheckError(f"{d.describe(unit)} is matched by sides "
                             f"{' and '.join(hit)} (nets {', '.join(d.placing)})")
        members[touched[0]].append(d)

    for s in sides:
        if not members[s]:
            extra = f" ({dummies[s]} dummies only)" if dummies[s] else ""
            what = "side pattern" if is_pattern(s) else "side net"
            verb = "matches" if is_pattern(s) else "names"
            raise CheckError(f"{what} {s} {verb} no device{extra}")

    matched = [d for s in sides for d in members[s]]
    kinds = sorted({d.kind for d in matched})
    if len(kinds) > 1:
        raise CheckError("matched devices of two kinds: "
                         + " and ".join(KIND_NAME[k] for k in kinds))
    kind = kinds[0]
    stray = [d for d in stray if d.kind == kind]
    if stray:
        d = stray[0]
        raise CheckError(f"{PLURAL[kind]} in no side (not dummies): {len(stray)}; "
                         f"the first, {d.describe(unit)} on nets "
                         f"{', '.join(d.placing)}: the sides do not cover the "
                         f"{'row' if kind == 'mos' else 'array'}")
    sizes = {d.size() for d in matched}
    if len(sizes) > 1:
        if kind == "mos":
            raise CheckError("matched fingers differ in channel size (l, w in units): "
                             + ", ".join(f"{l} x {w}" for l, w in sorted(sizes, key=str)))
        def show(z):
            return " ".join(v if k == "model" else f"{k}={v}"
                            for k, v in zip(SIZE_KEYS[kind], z) if v is not None)
        raise CheckError(f"matched {KIND_NAME[kind]}s differ in size (model, l=, w= in "
                         "units): " + "; ".join(show(z) for z in sorted(sizes, key=str)))
    if kind == "mos":
        # finger pitch: the least nonzero gap along the row (x)
        xs = sorted({d.x for d in matched})
        gaps = [b - a for a, b in zip(xs, xs[1:])]
        if not gaps:
            raise CheckError("all matched fingers share one x: no finger pitch along "
                             "the row")
        pitch = min(gaps) * unit
        noun = "fingers"
    else:
        # unit pitch: the least nonzero Euclidean distance between two units
        pts = sorted({(d.x, d.y) for d in matched})
        dists = [math.hypot(b[0] - a[0], b[1] - a[1])
                 for i, a in enumerate(pts) for b in pts[i + 1:]]
        if not dists:
            raise CheckError(f"all matched {KIND_NAME[kind]}s share one location: "
                             "no unit pitch")
        pitch = min(dists) * unit
        noun = "units"
    limit = pitch + GRID_UM

    cell = os.path.splitext(os.path.basename(path))[0]
    cent = {}
    for s in sides:
        ds = members[s]
        cent[s] = (sum(d.x for d in ds) * unit / len(ds),
                   sum(d.y for d in ds) * unit / len(ds))
    # A mirror's branches are judged against its reference (the first side); an
    # array's groups are judged pairwise, every side against every other.
    if kind == "mos":
        pairs = [(sides[0], s) for s in sides[1:]]
    else:
        pairs = [(a, b) for i, a in enumerate(sides) for b in sides[i + 1:]]
    lines = []
    passed = True
    nfail = 0
    for a, b in pairs:
        dist = math.hypot(cent[b][0] - cent[a][0], cent[b][1] - cent[a][1])
        ok = dist <= limit + 1e-9
        passed = passed and ok
        nfail += not ok
        lines.append(
            f"{cell}: {a} ({cent[a][0]:.4f}, {cent[a][1]:.4f}) um "
            f"[{len(members[a])} {noun}], "
            f"{b} ({cent[b][0]:.4f}, {cent[b][1]:.4f}) um [{len(members[b])} {noun}], "
            f"distance {dist:.4f} um, pitch {pitch:.4f} um, limit {limit:.4f} um, "
            f"dummies {ndummy}: {'PASS' if ok else 'FAIL'}")
    if len(sides) > 2:
        what = (f"{len(pairs)} sides against {sides[0]}" if kind == "mos"
                else f"{len(pairs)} pairs of {len(sides)} sides")
        lines.append(f"{cell}: {what}, {nfail} past the limit: "
                     f"{'PASS' if passed else 'FAIL'}")
    return lines, passed


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="centroid.py",
        description="Compares the centroids of a matched cell's sides with its finger "
                    "or unit pitch, from the cell's Magic extraction.")
    ap.add_argument("ext", help="the cell's .ext file")
    ap.add_argument("--side", action="append", default=[], metavar="NET",
                    help="a net name or a net pattern (with * or ?) that names one side "
                         "(drain of a pair's device or a mirror's branch, an array "
                         "group's nets); give two or more; a MOS side is compared with "
                         "the first (the mirror's reference), an array's sides pairwise")
    args = ap.parse_args(argv)
    try:
        lines, passed = check(args.ext, args.side)
    except CheckError as e:
        print(f"centroid: {args.ext}: {e}: FAIL", file=sys.stderr)
        return 2
    for ln in lines:
        print(ln)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
