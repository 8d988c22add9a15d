# ----------------------------------------------------------------------------------------------
# test_netlists.py: the schematics' netlists hold the sizing's units
# ----------------------------------------------------------------------------------------------
import re
from collections import Counter, defaultdict

import pytest

from midvbe import render
from midvbe.sizing import load

from conftest import xschem_netlist

LINE = re.compile(r"^(X\S+)\s+(.*?)\s+(sky130_fd_pr__\S+)\s*(.*)$")


def devices(netlist: str) -> list[tuple[str, list[str], str, str]]:
    out = []
    for line in netlist.splitlines():
        if line.startswith("X"):
            m = LINE.match(line)
            assert m, f"unparsed device line: {line}"
            out.append((m[1], m[2].split(), m[3], m[4]))
    return out


def group(name: str) -> str:
    return re.sub(r"^X|\[\d+\]$", "", name)


def pnp8_checks(netlist: str, sizing_file) -> None:
    s = load(sizing_file)
    assert re.search(r"^\.subckt midvbe_pnp8 E1 E2 E3 E4 VSS$", netlist, re.M)
    found = devices(netlist)
    assert {model for _, _, model, _ in found} == {"sky130_fd_pr__pnp_05v5_W3p40L3p40"}
    assert all(re.search(r"\bm=1\b", rest) for _, _, _, rest in found), "a unit with m > 1"
    counts = Counter(group(name) for name, *_ in found)
    assert counts == {"Q1": s.m1, "Q2": s.n_pnp * s.m1, "Q3": 1, "Q4": 1, "QD": s.pnp_dummies}
    rows, cols = s.pnp_grid
    assert sum(counts.values()) == rows * cols
    emitters = defaultdict(set)
    for name, (c, b, e), _, _ in found:
        assert (c, b) == ("VSS", "VSS"), f"{name}: base and collector belong on VSS"
        emitters[group(name)].add(e)
    assert emitters == {"Q1": {"E1"}, "Q2": {"E2"}, "Q3": {"E3"}, "Q4": {"E4"}, "QD": {"VSS"}}


def test_pnp8_has_the_units_of_the_sizing(root, tmp_path):
    netlist = xschem_netlist(root / "xschem/midvbe_pnp8.sch", tmp_path / "net", tmp_path / "home")
    pnp8_checks(netlist, root / "design/sizing.toml")
    # the sizer chooses m1 from the mismatch budget, at least 4 units (DR-15)
    assert load(root / "design/sizing.toml").m1 in (4, 8)


SMALL = "tests/cases/sizing_small.toml"


def small_netlist(root, project_copy, tmp_path, cell: str) -> str:
    """CELL's netlist with the project copy rendered from tests/cases/sizing_small.toml."""
    render.main(project_copy, root / SMALL)
    return xschem_netlist(project_copy / f"xschem/{cell}.sch", tmp_path / "net",
                          tmp_path / "home")


def test_pnp8_follows_another_sizing(root, project_copy, tmp_path):
    netlist = small_netlist(root, project_copy, tmp_path, "midvbe_pnp8")
    pnp8_checks(netlist, root / SMALL)
    with pytest.raises(AssertionError):
        pnp8_checks(netlist, root / "design/sizing.toml")


def rarray_checks(netlist: str, sizing_file):
    s = load(sizing_file)
    found = devices(netlist)
    counts = Counter(group(name) for name, *_ in found)
    assert counts == {**s.groups, "RD": 2}
    for name, pins, model, rest in found:
        assert model == f"sky130_fd_pr__{s.res_model}", name
        assert re.search(rf"\bL={s.l_um:g}\b", rest), f"{name}: not the unit length"
        assert pins[2] == "VSS", f"{name}: body off VSS"
    # every string runs between its ports: each inner node has exactly two units on it
    ends = Counter(p for _, pins, _, _ in found for p in pins[:2] if p != "VSS")
    taps = [f"TAP{k}" for k in range(s.n_tap)]
    for port in ("R1P", "R1M", "R2P", "R2M", "R2XM", *taps[1:]):
        assert ends[port] == (1 if port in ("R1P", "R1M", "R2P", "R2M", "R2XM") else 2), port
    assert ends["TAP0"] == 3 and ends["R2XP"] == 2  # low string, tapped section and shunt meet
    # tap k is at the foot of unit k of the tapped section
    for name, pins, _, _ in found:
        m = re.fullmatch(r"XR2XT\[(\d+)\]", name)
        if m:
            k = int(m[1])
            top = "R2XP" if k == s.n_tap - 1 else f"TAP{k + 1}"
            assert sorted(pins[:2]) == sorted([top, f"TAP{k}"]), name


def test_rarray_has_the_counts_of_the_sizing(root, tmp_path):
    netlist = xschem_netlist(root / "xschem/midvbe_rarray.sch", tmp_path / "net", tmp_path / "home")
    rarray_checks(netlist, root / "design/sizing.toml")


def test_rarray_follows_another_sizing(root, project_copy, tmp_path):
    netlist = small_netlist(root, project_copy, tmp_path, "midvbe_rarray")
    rarray_checks(netlist, root / SMALL)
    assert "sky130_fd_pr__res_xhigh_po_0p69" in netlist


def test_a_wrong_count_is_seen(root, project_copy, tmp_path):
    """The check itself: a netlist rendered from one sizing fails against another."""
    netlist = small_netlist(root, project_copy, tmp_path, "midvbe_rarray")
    with pytest.raises(AssertionError):
        rarray_checks(netlist, root / "design/sizing.toml")
