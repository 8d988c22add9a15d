# ----------------------------------------------------------------------------------------------
# test_netlists.py: the schematics' netlists hold the sizing's units
# ----------------------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from collections import Counter, defaultdict

import pytest

from midvbe import cells, render
from midvbe.sizing import SizingError, load

from conftest import ROOT, xschem_netlist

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
    # every string runs between its ports: each inner node has exactly two units on it, and
    # each end of a group has one unit a string
    ends = Counter(p for _, pins, _, _ in found for p in pins[:2] if p != "VSS")
    taps = [f"TAP{k}" for k in range(s.n_tap)]
    want = {"R1P": s.r1_strings, "R1M": s.r1_strings, "R2P": 1, "R2M": 1, "R2XM": 1,
            "r2xf": 1 + s.fine_strings, "TAP0": 1 + s.fine_strings + s.shunt_strings,
            "R2XP": 1 + s.shunt_strings, **{tap: 2 for tap in taps[1:]}}
    for net, count in ends.items():
        assert count == want.get(net, 2), net
    assert set(want) <= set(ends)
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


# ---- the drawn schematics against the typed-out ones -----------------------------------------

# midvbe_bgr and every cell below it, as netlisted from the schematics that midvbe/cells.py typed
# out before the cells were drawn, at the project's sizing and at `size --i-ua 1`. midvbe_rarray
# has since been drawn with R1 and parts of R2' as parallel strings, so it is held to its sizing
# by rarray_checks instead.
REDRAWN = ("midvbe_rarray",)
FIXTURES = {"design/sizing.toml":           "tests/cases/netlists/midvbe_bgr_design.spice",
            "tests/cases/sizing_i1p0.toml": "tests/cases/netlists/midvbe_bgr_i1p0.spice"}


def circuit(text: str) -> dict[str, tuple[list[str], list[tuple[str, ...]]]]:
    """Each .subckt's ports and its sorted element lines, as words; comments left out. A line
    outside a .subckt other than .end, or a .subckt left open, fails."""
    cells_found, name = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            assert name is None, f"{words[1]} opens inside {name}"
            name = words[1]
            cells_found[name] = (words[2:], [])
        elif words[0] == ".ends":
            assert name is not None, "an .ends with no .subckt"
            name = None
        elif name is not None:
            cells_found[name][1].append(tuple(words))
        else:
            assert words == [".end"], f"a line outside every .subckt: {line}"
    assert name is None, f"{name} is never closed"
    assert cells_found, "no .subckt"
    return {cell: (ports, sorted(lines)) for cell, (ports, lines) in cells_found.items()}


def same_circuit(found: str, fixture: str) -> None:
    got, want = circuit(found), circuit(fixture)
    assert sorted(got) == sorted(want), "the cells differ"
    for cell, (ports, lines) in want.items():
        assert got[cell][0] == ports, f"{cell}: ports"
        assert len({line[0] for line in lines}) == len(lines), f"{cell}: a name used twice"
        missing = sorted(set(lines) - set(got[cell][1]))
        extra = sorted(set(got[cell][1]) - set(lines))
        assert not missing and not extra, \
            f"{cell}: {len(missing)} elements differ, first {missing[:1]} against {extra[:1]}"
        assert len(got[cell][1]) == len(lines), f"{cell}: an element repeated"


def without(text: str, cells_left_out) -> str:
    """The netlist without the .subckt blocks of the cells named."""
    kept, skip = [], False
    for line in text.splitlines(keepends=True):
        words = line.split()
        if words[:1] == [".subckt"] and words[1] in cells_left_out:
            skip = True
        if not skip:
            kept.append(line)
        if skip and words[:1] == [".ends"]:
            skip = False
    return "".join(kept)


def element_order(text: str) -> dict[str, list[str]]:
    order, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        if words[0] == ".subckt":
            name = words[1]
            order[name] = []
        elif words[0] == ".ends":
            name = None
        elif name is not None:
            order[name].append(words[0])
    return order


@pytest.mark.parametrize("sizing", sorted(FIXTURES))
def test_drawn_cells_give_the_typed_out_circuits(root, project_copy, tmp_path, sizing):
    """Device by device and net by net, every cell of the block at two sizings. The kit draws
    its mismatch in the order of the elements, so every cell but the tap selection, which is
    last in the block, keeps its order too and each sample stays the same sample."""
    render.main(project_copy, root / sizing)
    netlist = xschem_netlist(project_copy / "xschem/midvbe_bgr.sch", tmp_path / "net",
                             tmp_path / "home")
    fixture = (root / FIXTURES[sizing]).read_text()
    same_circuit(without(netlist, REDRAWN), without(fixture, REDRAWN))
    got, want = element_order(netlist), element_order(fixture)
    assert list(got) == list(want)
    for cell in REDRAWN:
        del got[cell], want[cell]
    assert got["midvbe_bgr"][-1] == "xtrim"
    for cell in want:
        if cell != "midvbe_trimsel":
            assert got[cell] == want[cell], f"{cell}: elements in another order"


def test_the_circuit_comparison_sees_a_change(root):
    """The comparison itself: two nets swapped on one device, a device gone, a port moved and a
    garbled deck each fail it."""
    fixture = (root / FIXTURES["design/sizing.toml"]).read_text()
    same_circuit(fixture, fixture)
    swapped = re.sub(r"^(XMNL0_3) s0_3 tb0 TAP6 ", r"\1 TAP6 tb0 s0_3 ", fixture, flags=re.M)
    gone = re.sub(r"^XQ3 .*\n(\+.*\n)*", "", fixture, flags=re.M)
    moved = fixture.replace(".subckt midvbe_pnp8 E1 E2 E3 E4 VSS", ".subckt midvbe_pnp8 E2 E1 E3 E4 VSS")
    open_cell = fixture.replace(".ends\n", "\n", 1)
    for changed in (swapped, gone, moved):
        assert changed != fixture
        with pytest.raises(AssertionError):
            same_circuit(changed, fixture)
    with pytest.raises(AssertionError, match="opens inside"):
        circuit(open_cell)
    with pytest.raises(AssertionError, match="no .subckt"):
        circuit("")


def test_every_schematic_is_wired(root):
    """No schematic in xschem/ is a set of labelled pins alone."""
    for sch in sorted((root / "xschem").glob("*.sch")):
        wires = [line for line in sch.read_text().splitlines() if line.startswith("N ")]
        assert len(wires) >= 10, f"{sch.name}: {len(wires)} wires"


def test_make_pictures_draws_every_schematic(root, tmp_path):
    copy = tmp_path / "project"
    for part in ("design", "templates", "xschem", "midvbe"):
        shutil.copytree(root / part, copy / part)
    shutil.copy(root / "Makefile", copy)
    home = tmp_path / "home"
    run = subprocess.run(["make", "-s", "pictures"], cwd=copy, capture_output=True, text=True,
                         env=os.environ | {"HOME": str(home)})
    assert run.returncode == 0, run.stdout + run.stderr
    for sch in (root / "xschem").glob("*.sch"):
        svg = (copy / f"build/pictures/{sch.stem}.svg").read_text()
        assert svg.startswith("<svg") and svg.count("<text") > 10, sch.stem


# ---- mirror, op-amp and start-up -------------------------------------------------------------

PFET, NFET = "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5"
RES = "sky130_fd_pr__res_xhigh_po_1p41"


def parallel(model, w, l, nets, count=1):
    """`count` devices in parallel, pins D G S B."""
    return {"kind": "parallel", "model": model, "w": w, "l": l, "nets": nets, "count": count}


def stack(model, w, l, gate, body, top, foot, series, strings=1):
    """`strings` strings of `series` devices from top to foot: the source end of a pfet string,
    the drain end of an nfet string, either end of a resistor string. A resistor has no width
    or gate."""
    return {"kind": "stack", "model": model, "w": w, "l": l, "gate": gate, "body": body,
            "top": top, "foot": foot, "series": series, "strings": strings}


def mirror_spec(s):
    m = s.mirror
    spec = {"MPD": parallel(PFET, 4, 0.5, ("PGATE", "PDB", "VDD", "VDD"))}
    for leg, drain in (("M1", "D1"), ("M2", "D2"), ("M3", "D3"), ("M4", "D4"),
                       ("MS0", "VDD"), ("MS1", "VDD")):
        source = f"s{leg.lower()}"
        spec[f"R{leg}"] = stack(RES, None, m.r_l_um, None, "VDD", "VDD", source, m.r_series,
                                m.r_strings)
        spec[leg] = stack(PFET, m.w_um, m.l_um, "PGATE", source, source, drain, m.n_series)
    return spec


def amp_spec(s):
    a, b = s.amp, s.amp_bias
    legs = {"MT": ("TAIL", b.tail_units), "MB": ("nb", b.sink_units),
            "MX": ("dx", b.clamp_units), "MR": ("dr", b.replica_units),
            "MCN": ("nc", b.casc_units), "MRT": ("gt", b.tail_replica_units),
            "MPBL": ("bl", b.bleed_units)}
    spec = {
        # bias cell and its start-up
        "MPA": parallel(PFET, b.p_w_um, b.p_l_um, ("na", "pb", "VDD", "VDD")),
        "MPB": parallel(PFET, b.p_w_um, b.p_l_um, ("pb", "pb", "VDD", "VDD")),
        "MNA": parallel(NFET, b.n_w_um, b.n_l_um, ("na", "na", "VSS", "VSS")),
        "MNBB": parallel(NFET, b.n_w_um, b.n_l_um, ("pb", "na", "rr", "VSS"), b.n_ratio),
        "RB": stack(RES, None, b.rb_l_um, None, "VSS", "rr", "VSS", b.rb_units),
        "MPSU": stack(PFET, 0.5, 20, "PD", "VDD", "VDD", "su", 8),
        "MNSU": parallel(NFET, b.start_w_um, b.n_l_um, ("su", "na", "VSS", "VSS")),
        "MSUOFF": parallel(NFET, 0.42, 0.5, ("su", "PD", "VSS", "VSS")),
        "MSU": parallel(NFET, 0.5, 20, ("pb", "su", "VSS", "VSS")),
        "MPDB": parallel(PFET, 2, 0.5, ("pb", "PDB", "VDD", "VDD")),
        "MPDNA": parallel(NFET, 0.42, 0.5, ("na", "PD", "VSS", "VSS")),
        # folded cascode
        "MP1": parallel(PFET, a.pair_w_um, a.pair_l_um, ("f1", "INN", "TAIL", "TAIL"), a.pair_n),
        "MP2": parallel(PFET, a.pair_w_um, a.pair_l_um, ("f2", "INP", "TAIL", "TAIL"), a.pair_n),
        "MN1": stack(NFET, a.sink_w_um, a.sink_l_um, "nb", "VSS", "f1", "VSS", a.sink_series),
        "MN2": stack(NFET, a.sink_w_um, a.sink_l_um, "nb", "VSS", "f2", "VSS", a.sink_series),
        "MNB": stack(NFET, a.sink_diode_w_um, a.sink_l_um, "nb", "VSS", "nb", "VSS",
                     a.sink_series),
        "MC1": parallel(NFET, a.casc_w_um, a.casc_l_um, ("y1", "nc", "f1", "VSS")),
        "MC2": parallel(NFET, a.casc_w_um, a.casc_l_um, ("OUT", "nc", "f2", "VSS")),
        "MNC": stack(NFET, a.casc_diode_w_um, a.casc_diode_l_um, "nc", "VSS", "nc", "VSS",
                     a.casc_diode_series),
        "MP3": stack(PFET, a.top_w_um, a.top_l_um, "y1", "VDD", "VDD", "y1", a.top_series),
        "MP4": stack(PFET, a.top_w_um, a.top_l_um, "y1", "VDD", "VDD", "OUT", a.top_series),
        # clamps of NB and TAIL
        "MNBR": stack(NFET, a.sink_replica_w_um, a.sink_l_um, "rb", "VSS", "rb", "VSS",
                      a.sink_series),
        "MNXR": parallel(NFET, 16, 0.5, ("dr", "dr", "rb", "VSS")),
        "MNX": parallel(NFET, 16, 0.5, ("dx", "dr", "nb", "VSS")),
        "MPR": parallel(PFET, a.clamp_w_um, a.clamp_l_um, ("VSS", "INP", "rt", "rt")),
        "MFTR": parallel(NFET, 4, 1, ("gt", "gt", "rt", "VSS")),
        "MFT": parallel(NFET, 4, 1, ("VDD", "gt", "TAIL", "VSS")),
        # bleeders on the top mirror's two sides
        "MNBL": stack(NFET, a.bleed_w_um, a.bleed_l_um, "bl", "VSS", "bl", "VSS",
                      a.bleed_series),
        "MBL1": stack(NFET, a.bleed_w_um, a.bleed_l_um, "bl", "VSS", "y1", "VSS",
                      a.bleed_series),
        "MBL2": stack(NFET, a.bleed_w_um, a.bleed_l_um, "bl", "VSS", "OUT", "VSS",
                      a.bleed_series),
    }
    for name, (drain, units) in legs.items():
        spec[name] = parallel(PFET, b.leg_w_um(units), b.p_l_um, (drain, "pb", "VDD", "VDD"))
    return spec


def start_spec(s):
    spec = {
        "MIP": parallel(PFET, 2, 0.5, ("PDB", "PD", "VDD", "VDD")),
        "MIN": parallel(NFET, 1, 0.5, ("PDB", "PD", "VSS", "VSS")),
        "MPU": stack(PFET, 0.5, 20, "PD", "VDD", "VDD", "kick", 8),
        "MDET": parallel(NFET, 4, 8, ("kick", "VRPTAT", "VSS", "VSS")),
        "MKOFF": parallel(NFET, 0.42, 0.5, ("kick", "PD", "VSS", "VSS")),
        "MKICK": parallel(NFET, 0.5, 20, ("PGATE", "kick", "VSS", "VSS")),
    }
    for net in ("VA", "VB", "VRPTAT", "VTOP", "VREF"):
        spec[f"MPD{net}"] = parallel(NFET, 0.42, 0.5, (net, "PD", "VSS", "VSS"))
    return spec


SPECS = {"midvbe_mirror": mirror_spec, "midvbe_amp": amp_spec, "midvbe_start": start_spec}


def size(rest: str, key: str) -> float:
    return float(re.search(rf"\b{key}=(\S+)", rest)[1])


def strings_of(units, top: str, foot: str, upper: int, lower: int, directed=True) -> list[int]:
    """Lengths of the strings that units (pin lists) form from top to foot, from the pin `upper`
    of each unit to its pin `lower` (either way round unless directed); fails on a unit that no
    string takes."""
    left = list(units)
    lengths = []
    while left:
        net, n = top, 0
        while net != foot:
            ends = (upper,) if directed else (upper, lower)
            step = [u for u in left if any(u[k] == net for k in ends)]
            assert step, f"no unit from {net} towards {foot}"
            unit = step[0]
            left.remove(unit)
            net, n = (unit[lower] if unit[upper] == net else unit[upper]), n + 1
        lengths.append(n)
    return lengths


def cell_checks(netlist: str, cell: str, sizing_file) -> None:
    spec = SPECS[cell](load(sizing_file))
    assert re.search(rf"^\.subckt {cell} {' '.join(cells.PORTS[cell])}$", netlist, re.M)
    groups = defaultdict(list)
    for name, pins, model, rest in devices(netlist):
        groups[group(name)].append((pins, model, rest))
    assert set(groups) == set(spec)
    named = set(cells.PORTS[cell])
    for want in spec.values():
        named |= set(want["nets"]) if want["kind"] == "parallel" else {want["top"], want["foot"]}
    inner = Counter()
    for name, want in spec.items():
        found = groups[name]
        for pins, model, rest in found:
            assert model == want["model"], name
            assert size(rest, "L") == pytest.approx(want["l"]), f"{name}: L"
            if want["w"] is not None:
                assert size(rest, "W") == pytest.approx(want["w"]), f"{name}: W"
        if want["kind"] == "parallel":
            assert len(found) == want["count"], f"{name}: {len(found)} in parallel"
            assert all(tuple(pins) == want["nets"] for pins, _, _ in found), name
            continue
        assert len(found) == want["series"] * want["strings"], f"{name}: units"
        units = [pins for pins, _, _ in found]
        if want["model"] == RES:
            assert all(pins[2] == want["body"] for pins in units), f"{name}: body"
            lengths = strings_of(units, want["top"], want["foot"], 1, 0, directed=False)
        else:
            assert all(pins[1] == want["gate"] and pins[3] == want["body"] for pins in units), \
                f"{name}: gate or body"
            upper, lower = (2, 0) if want["model"] == PFET else (0, 2)
            lengths = strings_of(units, want["top"], want["foot"], upper, lower)
        assert lengths == [want["series"]] * want["strings"], f"{name}: strings {lengths}"
        for pins, _, _ in found:
            inner.update(net for net in pins if net not in named)
    # every other net is an inner node of one string, between two of its units
    assert all(count == 2 for count in inner.values()), inner
    every = {net for found in groups.values() for pins, _, _ in found for net in pins}
    assert every <= named | set(inner), every - named - set(inner)


def units_of(spec) -> Counter:
    return Counter({name: want["count"] if want["kind"] == "parallel"
                    else want["series"] * want["strings"] for name, want in spec.items()})


@pytest.mark.parametrize("cell", sorted(SPECS))
def test_cell_has_the_devices_of_the_sizing(root, tmp_path, cell):
    netlist = xschem_netlist(root / f"xschem/{cell}.sch", tmp_path / "net", tmp_path / "home")
    cell_checks(netlist, cell, root / "design/sizing.toml")


# counts raised from the project's sizing, each within its range
RAISED = {"pair_n": 3, "r_strings": 2, "sink_series": 2}


def test_cells_follow_a_changed_sizing(root, project_copy, tmp_path):
    sizing = project_copy / "design/sizing.toml"
    text = sizing.read_text()
    for key, step in RAISED.items():
        text, n = re.subn(rf"(?m)^({key}\s*=\s*)(\d+)$",
                          lambda m: f"{m[1]}{int(m[2]) + step}", text)
        assert n == 1, key
    sizing.write_text(text)
    render.main(project_copy)
    before, after = load(root / "design/sizing.toml"), load(sizing)
    for cell in ("midvbe_amp", "midvbe_mirror"):
        netlist = xschem_netlist(project_copy / f"xschem/{cell}.sch", tmp_path / cell,
                                 tmp_path / "home")
        cell_checks(netlist, cell, sizing)
        with pytest.raises(AssertionError):
            cell_checks(netlist, cell, root / "design/sizing.toml")
        if cell == "midvbe_amp":
            counts = Counter(group(name) for name, *_ in devices(netlist))
            assert counts["MP1"] == counts["MP2"] == before.amp.pair_n + RAISED["pair_n"]
            assert counts["MN1"] == counts["MNBR"] == before.amp.sink_series + RAISED["sink_series"]
    assert after.mirror.r_strings == before.mirror.r_strings + RAISED["r_strings"]


@pytest.mark.parametrize("pattern, replace, says", [
    (r"(?m)^sink_series\s*=.*\n", "", "[amp] sink_series: missing"),
    (r"(?m)^rb_units\s*=.*\n", "", "[amp_bias] rb_units: missing"),
    (r"(?m)^r_strings(\s*)=.*$", r"r_strings\1= 2.5",
     "[mirror] r_strings: 2.5 is not a whole number"),
    (r"(?m)^p_w_um(\s*)=.*$", r'p_w_um\1= "4"', "[amp_bias] p_w_um: '4' is not a number"),
    (r"(?m)^casc_w_um(\s*)=.*$", r"casc_w_um\1= 20..0", "not TOML"),
])
def test_a_bad_cell_sizing_writes_nothing(project_copy, pattern, replace, says):
    sizing = project_copy / "design/sizing.toml"
    text, n = re.subn(pattern, replace, sizing.read_text())
    assert n == 1
    sizing.write_text(text)
    before = {p: p.read_bytes() for p in project_copy.rglob("*") if p.is_file()}
    with pytest.raises(SizingError, match=re.escape(says)):
        render.main(project_copy)
    after = {p: p.read_bytes() for p in project_copy.rglob("*") if p.is_file()}
    assert after == before, "render wrote files from a bad sizing"


def test_no_startup_fault_takes_out_mkick(root, project_copy, tmp_path):
    fault = root / "tests/faults/no_startup.patch"
    run = subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=project_copy,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    render.main(project_copy)
    netlist = xschem_netlist(project_copy / "xschem/midvbe_start.sch", tmp_path / "net",
                             tmp_path / "home")
    expected = units_of(start_spec(load(root / "design/sizing.toml")))
    del expected["MKICK"]
    assert Counter(group(name) for name, *_ in devices(netlist)) == expected


@pytest.mark.parametrize("fault", sorted(p.name for p in (ROOT / "tests/faults").glob("*.patch")))
def test_every_fault_patch_applies(root, tmp_path, fault):
    """signoff applies each planted bug to a copy of the project; one that no longer applies
    leaves its fault an error, never a catch. No fuzz: a hunk whose context has moved could
    land where it plants another bug."""
    files = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True,
                           check=True).stdout.split()
    for name in files:
        if (root / name).is_file():
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(root / name, tmp_path / name)
    run = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0",
                          "-i", str(root / "tests/faults" / fault)],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
