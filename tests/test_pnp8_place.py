# ----------------------------------------------------------------------------------------------
# test_pnp8_place.py: midvbe_pnp8's placement for every allowed m1
# ----------------------------------------------------------------------------------------------
import re
import shutil
import subprocess
from collections import Counter
from fractions import Fraction

import pytest

from midvbe import render
from midvbe.sizing import PNP_CORES, load

from conftest import PDK_ROOT, ROOT

TCL = "layout/lib/pnp8_place.tcl"


def place(*args) -> subprocess.CompletedProcess:
    words = " ".join(f"{{{a}}}" for a in args)
    script = (f"source {TCL}\n"
              f"if {{[catch {{pnp8_place {words}}} out]}} {{puts stderr $out; exit 1}}\n"
              "foreach row $out {puts $row}\n")
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, cwd=ROOT)


def grid_of(m1: int) -> list[list[str]]:
    run = place(*PNP_CORES[m1], 8)
    assert run.returncode == 0, run.stderr
    return [line.split() for line in run.stdout.splitlines()]


def centroid(grid, role):
    spots = [(r, c) for r, row in enumerate(grid) for c, kind in enumerate(row) if kind == role]
    return (Fraction(sum(r for r, _ in spots), len(spots)),
            Fraction(sum(c for _, c in spots), len(spots)))


@pytest.mark.parametrize("m1", sorted(PNP_CORES))
def test_every_allowed_m1_is_a_common_centroid(m1):
    grid = grid_of(m1)
    rows, cols, _, _ = PNP_CORES[m1]
    assert len(grid) == rows + 2 and {len(row) for row in grid} == {cols + 4}
    counts = Counter(kind for row in grid for kind in row)
    assert counts == {"Q1": m1, "Q2": 8 * m1, "Q3": 1, "Q4": 1,
                      "QD": (rows + 2) * (cols + 4) - 9 * m1 - 2}
    middle = (Fraction(rows + 1, 2), Fraction(cols + 3, 2))
    assert centroid(grid, "Q1") == middle
    assert centroid(grid, "Q2") == middle
    # a full ring of dummies, and Q3 and Q4 in one row on either side of the core
    assert set(grid[0]) == set(grid[-1]) == {"QD"}
    assert {row[0] for row in grid} == {row[-1] for row in grid} == {"QD"}
    (r3, c3), = [(r, c) for r, row in enumerate(grid) for c, k in enumerate(row) if k == "Q3"]
    (r4, c4), = [(r, c) for r, row in enumerate(grid) for c, k in enumerate(row) if k == "Q4"]
    assert r3 == r4 and (c3, c4) == (1, cols + 2)


def test_sizing_counts_match_the_placement():
    s = load(ROOT / "design/sizing.toml")
    counts = Counter(kind for row in grid_of(s.m1) for kind in row)
    assert counts["QD"] == s.pnp_dummies


@pytest.mark.parametrize("args, says", [
    ((6, 6, 1, 2, 8), "has no centred place"),
    ((6, 6, 2, 2, 7), "holds 36 units, not 4 of Q1 and 28 of Q2"),
    ((3, 3, 1, 1, 9), "holds 9 units"),
    ((6, 6, 8, 2, 8), "has no centred place"),
    ((6, "six", 2, 2, 8), 'cols is "six"'),
    ((6, 6, 0, 2, 8), 'q1_rows is "0"'),
])
def test_impossible_placements_fail(args, says):
    run = place(*args)
    assert run.returncode != 0
    assert says in run.stderr


@pytest.mark.parametrize("m1", sorted(PNP_CORES))
def test_layout_places_every_allowed_m1(root, tmp_path, m1):
    copy = tmp_path / "project"
    for part in ("design", "templates", "layout"):
        shutil.copytree(root / part, copy / part)
    sizing = copy / "design/sizing.toml"
    sizing.write_text(re.sub(r"(?m)^m1 = \d+", f"m1 = {m1}", sizing.read_text()))
    render.main(copy)
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile",
         str(PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"), "layout/pnp8.tcl"],
        cwd=copy, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    placed = re.search(r"midvbe_pnp8: placed \{Q1 (\d+)\} \{Q2 (\d+)\} \{Q3 1\} \{Q4 1\} \{QD (\d+)\}",
                       run.stdout)
    assert placed, run.stdout[-2000:] + run.stderr[-2000:]
    assert tuple(map(int, placed.groups())) == (m1, 8 * m1, load(sizing).pnp_dummies)
    assert (copy / "build/gds/midvbe_pnp8.gds").stat().st_size > 0
