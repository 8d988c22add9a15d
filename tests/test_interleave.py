# ----------------------------------------------------------------------------------------------
# test_interleave.py: the resistor row's order, run with tclsh
# ----------------------------------------------------------------------------------------------
import subprocess
from fractions import Fraction

import pytest

from midvbe import sizing

from conftest import ROOT

TCL = "layout/lib/interleave.tcl"


def interleave(groups: dict[str, object]) -> subprocess.CompletedProcess:
    pairs = " ".join(f"{{{name}}} {{{count}}}" for name, count in groups.items())
    # tclsh reading its script from stdin reports an error but still exits 0
    script = (f"source {TCL}\n"
              f"if {{[catch {{interleave {{{pairs}}}}} out]}} {{puts stderr $out; exit 1}}\n"
              "puts $out\n")
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, cwd=ROOT)


def check_order(groups: dict[str, int]) -> None:
    run = interleave(groups)
    assert run.returncode == 0, run.stderr
    order = run.stdout.split()
    assert {g: order.count(g) for g in groups} == groups
    assert len(order) == sum(groups.values())
    centre = Fraction(len(order) - 1, 2)
    for g in groups:
        places = [k for k, name in enumerate(order) if name == g]
        assert Fraction(sum(places), len(places)) == centre, f"{g} off centre: {places}"


def test_sizing_counts():
    check_order(sizing.load(ROOT / "design/sizing.toml").groups)


def test_other_counts():
    # an odd group other than R2XL at the centre, and groups of one and two units
    check_order({"R1": 4, "R2": 1, "R2XL": 36, "R2XT": 32, "R2XS": 2})


def test_two_odd_groups_fail():
    run = interleave({"R1": 3, "R2": 30, "R2XL": 19, "R2XT": 32, "R2XS": 2})
    assert run.returncode != 0
    assert "no mirror-symmetric order" in run.stderr
    assert "R1 (3)" in run.stderr and "R2XL (19)" in run.stderr


@pytest.mark.parametrize("count", ["-2", "0", "two", "2.5"])
def test_garbled_count_fails(count):
    run = interleave({"R1": 2, "R2": count})
    assert run.returncode != 0
    assert f'count of R2 is "{count}"' in run.stderr
