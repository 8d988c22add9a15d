# ----------------------------------------------------------------------------------------------
# test_rarray_route.py: heads of the resistor row's strings, run with tclsh
# ----------------------------------------------------------------------------------------------
import subprocess
from collections import Counter

import pytest

from conftest import ROOT

TCL = "layout/lib/rarray_route.tcl"


def rarray_heads(order: list[str], chains: list[tuple]) -> subprocess.CompletedProcess:
    words = " ".join(f"{{{word}}}" for chain in chains for word in chain)
    # tclsh reading its script from stdin reports an error but still exits 0
    script = (f"source {TCL}\n"
              f"if {{[catch {{rarray_heads {{{' '.join(order)}}} {{{words}}}}} out]}} "
              "{puts stderr $out; exit 1}\n"
              "dict for {key net} $out {puts \"$key $net\"}\n")
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, cwd=ROOT)


def heads_of(order: list[str], chains: list[tuple]) -> dict[tuple[int, str], str]:
    run = rarray_heads(order, chains)
    assert run.returncode == 0, run.stderr
    heads = {}
    for line in run.stdout.splitlines():
        col, side, net = line.split()
        heads[int(col), side] = net
    return heads


def walk(heads: dict, units: list[int], left: str) -> str:
    """Follow one string from LEFT through its units; the first unit's free head is on t."""
    node = left
    for k, col in enumerate(units):
        near, far = ("t", "b") if k % 2 == 0 else ("b", "t")
        assert heads[col, near] == node, f"unit in column {col} does not continue from {node}"
        node = heads[col, far]
    return node


# ---------------------------------------------------------------- parallel strings
@pytest.mark.parametrize("order", [
    ["A", "B", "A", "A", "B", "A"],
    ["A", "A", "B", "A", "A", "B", "A", "A"],
])
def test_strings_run_through_their_own_units(order):
    chains = [("A", "AP", "AM", "", 2), ("B", "BP", "BM", "", 1)]
    heads = heads_of(order, chains)
    assert set(heads) == {(col, side) for col in range(1, len(order) + 1) for side in "tb"}

    columns = [col for col, group in enumerate(order, 1) if group == "A"]
    inner = []
    for j in range(2):
        units = columns[j::2]
        assert walk(heads, units, "AP") == "AM"
        inner.append({heads[col, side] for col in units for side in "tb"} - {"AP", "AM"})
    assert not inner[0] & inner[1]
    # every inner node joins exactly two heads, and the ends join one head of each string
    uses = Counter(heads.values())
    assert all(uses[net] == 2 for net in inner[0] | inner[1])
    assert uses["AP"] == uses["AM"] == 2

    assert walk(heads, [col for col, group in enumerate(order, 1) if group == "B"], "BP") == "BM"


def test_uneven_strings_fail():
    run = rarray_heads(["A", "B", "A", "A", "B", "A", "A"], [("A", "AP", "AM", "", 2),
                                                             ("B", "BP", "BM", "", 1)])
    assert run.returncode != 0
    assert "the 5 units of group A do not split" in run.stderr
