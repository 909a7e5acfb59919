#!/usr/bin/env python3
"""The area table of the library's cells, from a sign-off run: doc/area.md.

    python3 tools/area_table.py --report build/signoff/sicmatch/report.json \\
        --gdsdir build/pictures --out doc/area.md

`make area-table` runs it after `make signoff` (or `make test`): the GDS of the cells
comes from tools/gds.tcl (build/pictures/, as for `make pictures`).

Rows: every cell of tools/points.py (the parameter points of lib/points.tcl in file
order, then the example parent cells), with
| column | from |
| ------ | ---- |
| cell, call | tools/points.py (the call as lib/points.tcl writes it) |
| width um, height um | the bounding box of GDSDIR/CELL.gds, top cell CELL, every layer |
| area um2 | the sign-off's figure CELL.area_um2 (check lvs), rounded to 0.01 um2 |
| aspect | width / height |
The sign-off's area is the bounding box of the cell over every layer: width x height
must lie within 0.5 % of it (AREA_TOLERANCE), else the GDS is of another drawing.

The first line names the run: configuration (--config, default
signoff/sicmatch.toml; the report's name must be the file's stem), commit (--commit;
default: git's HEAD, followed by "with uncommitted changes to the drawing" when lib/,
examples/, tools/make_lib.tcl or signoff/ differ from it), date (--date; default: the
time the report was written, UTC).

The drawn cells must be the ones the run read: every input of the report under the
cell folder (--libdir, default build/lib; the report's inputs name each file it read,
with its SHA-256) must exist with the same SHA-256.

| exit | meaning |
| ---- | ------- |
| 0 | doc written |
| 1 | FAIL, cause on stderr; no file written: a report that is missing, no JSON object, without a figures object or an inputs object, of another configuration, of a verdict other than PASS; a cell of tools/points.py without its figure CELL.area_um2; a figure that is no positive number; an input under the cell folder that is missing or differs; no input under the cell folder; a GDS that is missing, unreadable or whose one top cell is not CELL, or that has no shape; width x height more than 0.5 % from the sign-off's area; the points (tools/points.py fails); the klayout module does not import; no commit |
| 2 | usage error |
"""

import argparse
import datetime
import hashlib
import json
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gitrev  # noqa: E402  (tools/gitrev.py)
import points  # noqa: E402  (tools/points.py)

AREA_TOLERANCE = 0.005  # |width x height / area_um2 - 1|
DRAWING = ["lib", "examples", "tools/make_lib.tcl", "signoff"]
ROOT = pathlib.Path(__file__).resolve().parents[1]


class TableError(Exception):
    """A table that cannot be written; the text names the cause."""


def read_report(path, config):
    """The report's figures and inputs: (verdict, figures, inputs)."""
    try:
        report = json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise TableError(f"no report {path} (make signoff writes it)")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise TableError(f"cannot read the report {path}: {e}")
    if not isinstance(report, dict):
        raise TableError(f"{path}: the report is no JSON object")
    for key in ("figures", "inputs"):
        if not isinstance(report.get(key), dict):
            raise TableError(f"{path}: the report has no {key} object")
    name = pathlib.Path(config).stem
    if report.get("name") != name:
        raise TableError(f"{path}: the report is of configuration {report.get('name')!r}, "
                         f"not {name!r} ({config})")
    if report.get("verdict") != "PASS":
        raise TableError(f"{path}: the run's verdict is {report.get('verdict')!r}, not PASS")
    return report["verdict"], report["figures"], report["inputs"]


def area_of(figures, cell, path):
    key = f"{cell}.area_um2"
    if key not in figures:
        raise TableError(f"{path}: the report has no figure {key}")
    value = figures[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise TableError(f"{path}: figure {key} is {value!r}, no positive number")
    return float(value)


def sha256(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def check_inputs(inputs, libdir, path):
    """Every input of the report under LIBDIR exists with the SHA-256 the run read."""
    prefix = pathlib.PurePosixPath(libdir).as_posix().rstrip("/") + "/"
    under = {k: v for k, v in inputs.items() if k.startswith(prefix)}
    if not under:
        raise TableError(f"{path}: the report names no input under {prefix} "
                         f"(the run read other drawn cells)")
    for name, digest in sorted(under.items()):
        if not pathlib.Path(name).is_file():
            raise TableError(f"{name}, an input of the run, is missing")
        if sha256(name) != digest:
            raise TableError(f"{name} differs from the file the run read "
                             f"(run make signoff again)")
    return len(under)


def gds_box(cell, gds, db):
    """(width um, height um) of the bounding box of GDS's top cell CELL."""
    if not gds.is_file() or gds.stat().st_size == 0:
        raise TableError(f"{cell}: no GDS {gds} (make area-table writes it)")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except Exception as e:
        raise TableError(f"{cell}: cannot read {gds}: {e}")
    tops = [c.name for c in layout.top_cells()]
    if tops != [cell]:
        raise TableError(f"{cell}: the top cells of {gds} are {tops or 'none'}, not {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise TableError(f"{cell}: {gds} holds no shape")
    return box.width(), box.height()


def head_commit(root=ROOT):
    try:
        return gitrev.head_commit(root, DRAWING)
    except gitrev.GitError as e:
        raise TableError(str(e)) from None


def table(rows, config, commit, date, verdict):
    lines = [
        f"Generated by tools/area_table.py (`make area-table`) from the sign-off run of "
        f"configuration {config}, commit {commit}, {date} (SIGNOFF {verdict}); do not edit.",
        "",
        "Area of every parameter point of lib/points.tcl and of the example parent cells.",
        "area um2: the sign-off's figure CELL.area_um2, the bounding box of the cell over every",
        "layer. width and height: that box in the cell's GDS (tools/gds.tcl); their product",
        f"lies within {AREA_TOLERANCE * 100:g} % of the area in every row. aspect: width / height.",
        "",
        "| cell | call | width um | height um | area um2 | aspect |",
        "|---|---|---|---|---|---|",
    ]
    for cell, call, w, h, area in rows:
        shown = f"`{call}`" if call.startswith("sic::") else call
        lines.append(f"| {cell} | {shown.replace('|', '&#124;')} | {w:.3f} | {h:.3f} | "
                     f"{area:.2f} | {w / h:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="The area table of the library's cells.")
    ap.add_argument("--report", default="build/signoff/sicmatch/report.json")
    ap.add_argument("--config", default="signoff/sicmatch.toml",
                    help="the configuration of the run (named in the first line)")
    ap.add_argument("--gdsdir", default="build/pictures", help="folder of CELL.gds")
    ap.add_argument("--libdir", default="build/lib", help="folder of the drawn cells")
    ap.add_argument("--points", default="lib/points.tcl")
    ap.add_argument("--examples", default="examples")
    ap.add_argument("--commit", help="the commit of the run (default: git's HEAD)")
    ap.add_argument("--date", help="the date of the run (default: the report's time, UTC)")
    ap.add_argument("--out", default="doc/area.md")
    args = ap.parse_args(argv)
    try:
        import klayout.db as db
    except Exception as e:
        print(f"area_table: cannot run: the klayout Python module does not import "
              f"({type(e).__name__}: {e}); install it from requirements.txt: FAIL",
              file=sys.stderr)
        return 1
    try:
        verdict, figures, inputs = read_report(args.report, args.config)
        cells = points.cells(args.points, args.libdir, args.examples)
        check_inputs(inputs, args.libdir, args.report)
        rows = []
        for cell, call in cells:
            area = area_of(figures, cell, args.report)
            w, h = gds_box(cell, pathlib.Path(args.gdsdir) / f"{cell}.gds", db)
            if abs(w * h / area - 1) > AREA_TOLERANCE:
                raise TableError(
                    f"{cell}: width x height {w:.3f} x {h:.3f} = {w * h:.4f} um2 lies "
                    f"{(w * h / area - 1) * 100:+.3f} % from the sign-off's area {area} um2 "
                    f"(limit {AREA_TOLERANCE * 100:g} %)")
            rows.append((cell, call, w, h, area))
        commit = args.commit or head_commit()
        date = args.date or datetime.datetime.fromtimestamp(
            os.path.getmtime(args.report), datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    except (TableError, points.PointsError, OSError) as e:
        print(f"area_table: {e}: FAIL", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(table(rows, args.config, commit, date, verdict))
    print(f"area_table: {len(rows)} cells written into {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
