"""Magic's warnings on the library's cells (issue 9, section 4): every cell drawn by
tools/make_lib.tcl (the parameter points and the example parent) is extracted by
tools/extract.tcl and written to GDS by tools/gds.tcl; each cell's warning count must be
the one the README states (section "Warnings of Magic"). A warning that no row of the
table names fails, as does a stated one that is gone (the table is then stale). Without
magic on PATH the test fails.
"""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# Extraction warnings stated in the README, per cell; every other cell has none.
# "device missing 1 terminal; connecting remainder to node SUB": the resistor arrays'
# two dummy units (both heads on SUB). "... node B": the outermost dummy finger at an
# end of a row drawn with -dummies 2 whose two strips are both on B: at both ends of a
# mirror, at the right end only of a pair (its left end carries the balancing drain
# strip), also inside the wrappers and the parent that place such a row; in an array of
# rows (mirror_rows_mid, 3 rows) at both ends of each row of units (its dummy rows'
# fingers lie between a body and a source strip: no warning).
STATED = {
    "resarray_res_high_po_0p35_R1_2_R2_20_D_2_l0p51_interdigit": 2,
    "res_small": 2,
    "res_gain": 2,
    "res_three": 2,
    "inp": 1,
    "pair_large": 1,
    "mirror_large": 2,
    "mirror_rows_mid": 6,
    "inp_pdiff_nwell_met1": 1,
    "gr_pair_large": 1,
    "pt_pair": 1,
    "pt_ring": 1,
    "pair_tail": 1,
}


def magic(*args, cwd, env=None):
    exe = shutil.which("magic")
    assert exe, "magic is not on PATH: the warning counts cannot be read"
    return subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), *args],
                          capture_output=True, text=True, cwd=cwd, env=env,
                          stdin=subprocess.DEVNULL, timeout=600)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    top = tmp_path_factory.mktemp("warnings")
    lib = top / "lib"
    lib.mkdir()
    proc = magic(str(ROOT / "tools" / "make_lib.tcl"), cwd=ROOT,
                 env={**os.environ, "SIC_OUTDIR": str(lib)})
    assert proc.returncode == 0, proc.stdout + proc.stderr
    cells = sorted(p.stem for p in lib.glob("*.mag"))
    return top, lib, cells


def counts(drawn, tool, dirflag, pattern):
    """Runs tools/TOOL on every drawn cell into a folder of its own; {cell: count}."""
    top, lib, cells = drawn
    out = top / tool
    out.mkdir()
    proc = magic(str(ROOT / "tools" / f"{tool}.tcl"), "-libdir", str(lib), dirflag, str(out),
                 *cells, cwd=ROOT)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    got = {m.group(1): int(m.group(2)) for m in re.finditer(pattern, proc.stdout, re.M)}
    assert sorted(got) == cells
    return got


def test_extraction_warnings_as_stated(drawn):
    got = counts(drawn, "extract", "-extdir", r"^extract: (\S+) -> \S+ \((\d+) warnings?\)$")
    assert {c: n for c, n in got.items() if n} == STATED


def test_gds_without_feedback(drawn):
    got = counts(drawn, "gds", "-gdsdir", r"^gds: (\S+) -> \S+ \((\d+) feedback entr(?:y|ies)\)$")
    assert {c: n for c, n in got.items() if n} == {}
