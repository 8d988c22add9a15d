# ----------------------------------------------------------------------------------------------
# test_sizer.py: the sizer's choices, limits, files and second calculations
# ----------------------------------------------------------------------------------------------
import math
import subprocess
import tomllib
from types import SimpleNamespace

import numpy as np
import pytest

from midvbe import card, model
from midvbe.sizer import Corner, SizerError, core, files, loop, mirror, trim
from midvbe.sizer.__main__ import check_limits, main
from midvbe.fit import differences
from midvbe.sizing import load

from conftest import PDK_ROOT, xschem_netlist

LIB = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
SEED = 20261225


@pytest.fixture(scope="module")
def fit(request):
    return model.load_fit(request.config.rootpath / "design/fit.toml")


@pytest.fixture(scope="module")
def predicted(request):
    return tomllib.loads((request.config.rootpath / "design/sizing.toml").read_text())


def ngspice(folder, text: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nset rndseed={SEED}\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    out = run.stdout + run.stderr
    assert run.returncode == 0 and "error" not in out.lower(), out[-2000:]
    return out


def figures(out: str, name: str) -> list[float]:
    return [float(line.split("=")[1]) for line in out.splitlines()
            if line.strip().startswith(f"{name} =")]


# ---- supply current ---------------------------------------------------------------------------

@pytest.mark.parametrize("iq, worst", [
    ({"tt": 6.8, "ff_hot_5v0": 10.6, "ss_cold_2v4": 4.6}, ("ff_hot_5v0", 10.6)),
    ({"ff_hot_5v0": 10.6, "tt": 6.8, "ss_cold_2v4": 4.6}, ("ff_hot_5v0", 10.6)),
    ({"tt": 4.6, "ss_cold_2v4": 10.6}, ("ss_cold_2v4", 10.6)),
    ({"ss_cold_2v4": 10.6, "tt": 4.6}, ("ss_cold_2v4", 10.6)),
])
def test_greatest_supply_current_both_orders(iq, worst):
    assert files.worst_supply(iq) == worst


def test_no_corner_fails():
    with pytest.raises(SizerError):
        files.worst_supply({})


def test_supply_current_by_hand():
    """Legs on PB of 2.0 (tail), 0.44 (the sinks' diode), 0.06 (NB's clamp, into the same
    diode), 0.08, 0.16, 0.06 and 0.05 uA, a unit of 0.4 uA: the bias cell's 0.8, the legs' 2.85,
    and two folded branches of 3 x (0.44 + 0.06) - 1.0 + 0.05 = 0.55 uA each from VDD: 4.75 uA;
    with four legs of 1.3 uA and two pull-ups of 0.2."""
    branches = loop.Branches(0.4, {"tail": 2.0, "sink": 0.44, "clamp": 0.06, "replica": 0.08,
                                   "casc": 0.16, "tail_replica": 0.06, "bleed": 0.05})
    assert branches.sink == pytest.approx(1.5, rel=1e-12)
    assert branches.fold == pytest.approx(0.55, rel=1e-12)
    assert branches.supply() == pytest.approx(4.75, rel=1e-12)
    assert loop.supply_current(1.3, branches, 0.2) == pytest.approx(5.2 + 4.75 + 0.4, rel=1e-12)


def test_branch_current_follows_the_res_corner(fit):
    low = core.core_current(fit, 3, 4, Corner("ff", "ff", 5.0, 125.0, "low"))
    nom = core.core_current(fit, 3, 4, Corner("ff", "ff", 5.0, 125.0, "nom"))
    assert low > nom


# ---- the sizer's own limits, just inside and just past ------------------------------------------

def trim_of(low, high, need_low=1.19, need_high=1.25):
    return trim.Trim(26, trim.Stack(1, 2), trim.Stack(10, 1), low, high, need_low, need_high, 0.35)


def design(iq, pm=65.0, low=1.18, high=1.26):
    return SimpleNamespace(iq_ua=iq, trim=trim_of(low, high),
                           loop=SimpleNamespace(pm_deg=pm, slew_v_per_us=0.1))


@pytest.mark.parametrize("iq, missed", [
    ({"tt": 9.7, "ff_hot_5v0": 19.99}, False), ({"ff_hot_5v0": 20.0, "tt": 9.7}, False),
    ({"tt": 9.7, "ff_hot_5v0": 20.01}, True), ({"ff_hot_5v0": 15.0, "sf_hot_2v4": 20.01}, True),
    ({"sf_hot_2v4": 20.01, "ff_hot_5v0": 15.0}, True)])
def test_supply_cap_at_every_corner(iq, missed):
    assert bool(check_limits(design(iq))) == missed


@pytest.mark.parametrize("pm, missed", [(55.0, False), (54.99, True), (70.0, False)])
def test_phase_margin_limit(pm, missed):
    assert bool(check_limits(design({"tt": 9.7}, pm=pm))) == missed


@pytest.mark.parametrize("low, high, missed", [
    (1.19, 1.25, False), (1.1901, 1.25, True), (1.19, 1.2499, True), (1.18, 1.26, False)])
def test_trim_range_against_its_spread(low, high, missed):
    assert bool(check_limits(design({"tt": 9.7}, low=low, high=high))) == missed


def test_a_supply_current_that_is_no_number_is_a_miss():
    assert check_limits(design({"tt": float("nan")}))
    assert check_limits(design({}))


def test_trim_covers_both_targets_with_spread(fit):
    core_ = model.Core(fit, 8, 4, 3)
    k = -core_.parts_at(27.0)[2] / core_.parts_at(27.0)[3]
    targets = [1.234, 1.213]
    got = trim.lay_out_trim(core_, k, targets, trim.Stack(6, 2), 30)
    band = (trim.PLANNING_SPREAD_PCT + trim.RANGE_MARGIN_PCT) / 100
    assert got.low_v <= 1.213 * (1 - band) and got.high_v >= 1.234 * (1 + band)
    assert trim.drawable(12, 30, got.n_low, got.fine.units, 32, got.shunt.units)
    # a spread that no shunt of up to 64 units reaches
    wide = trim.Spread(30.0, 30.0, 0.25, "a case")
    with pytest.raises(SizerError, match="covers"):
        trim.lay_out_trim(core_, k, targets, trim.Stack(6, 2), 30, wide)


def spread_of(pct):
    return trim.Spread(pct, pct, trim.RANGE_MARGIN_PCT, "a case")


def test_the_finest_step_that_covers(fit):
    """The step is the finest that covers the range: every finer shunt spans less than the range
    needs, or so little more that no low string and fine section (an eighth of a unit apart at
    most, a quarter where the row's parity rules some out) can place it."""
    core_ = model.Core(fit, 8, 8, 3)
    k = -core_.parts_at(27.0)[2] / core_.parts_at(27.0)[3]
    targets = [1.236, 1.215]
    got = trim.lay_out_trim(core_, k, targets, trim.Stack(6, 2), 30, spread_of(1.0))
    finer = [s for s in trim.stacks() if s.value < got.shunt.value]
    vbe, dv, _, _ = core_.parts_at(27.0)
    for shunt in finer:
        span = trim.section_units(shunt.value) * 31 / 32 / 3 * dv
        assert (span - (got.need_high_v - got.need_low_v)) / dv * 3 < 0.25, shunt
    assert got.covers


@pytest.mark.parametrize("pct", [0.5, 0.9, 1.1, 1.5])
def test_step_at_or_under_the_cap_where_the_spread_allows(fit, pct):
    """A spread whose range fits 31 steps of 0.15 % gets a step at or under it; a wider one
    keeps the range and reports the step's TC cost, LSB / 2 over 300.15 K."""
    core_ = model.Core(fit, 8, 8, 3)
    k = -core_.parts_at(27.0)[2] / core_.parts_at(27.0)[3]
    targets = [1.236, 1.215]
    got = trim.lay_out_trim(core_, k, targets, trim.Stack(6, 2), 30, spread_of(pct))
    vref16 = core_.parts_at(27.0)[0] + k * core_.parts_at(27.0)[1]
    # room for the placement: a quarter unit of R2' over R1's three
    room = 0.25 / 3 * core_.parts_at(27.0)[1] / vref16 * 100
    fits = (got.need_high_v - got.need_low_v) / vref16 * 100 <= 31 * trim.STEP_MAX_PCT - room
    assert got.covers
    if fits:
        assert got.lsb_pct <= trim.STEP_MAX_PCT
    assert got.step_tc_ppm == pytest.approx(got.lsb_pct / 200 / 300.15 * 1e6, rel=1e-12)
    print(f"spread {pct} %: step {got.lsb_pct:.4f} %, {got.step_tc_ppm:.2f} ppm/C")


def test_step_tc_cost_by_hand():
    """Half of a 0.35 % step at 27 C is a PTAT error of 0.175 %: 0.00175 / 300.15 K is 5.83
    ppm/C of box TC; 0.15 % costs 2.50 ppm/C."""
    assert trim_of(1.18, 1.26).step_tc_ppm == pytest.approx(5.8304, abs=1e-4)
    t = trim_of(1.18, 1.26)
    t.lsb_pct = 0.15
    assert t.step_tc_ppm == pytest.approx(2.4988, abs=1e-4)


@pytest.mark.parametrize("pct", [1.0, 1.2])
def test_the_spread_needs_both_sides(pct):
    """A part pct % over tt needs code 0 under the lower target by that much; a part under tt,
    code 31 over the upper one."""
    low, high = trim.needed([1.2, 1.22], trim.Spread(pct, 0.0, 0.0, "a case"))
    assert low == pytest.approx(1.2) and high == pytest.approx(1.22 / (1 - pct / 100))
    low, high = trim.needed([1.22, 1.2], trim.Spread(0.0, pct, 0.0, "a case"))
    assert low == pytest.approx(1.2 / (1 + pct / 100)) and high == pytest.approx(1.22)


@pytest.mark.parametrize("value, stack", [(3, (6, 2)), (2, (6, 3)), (4, (8, 2)), (1.5, (6, 4)),
                                          (11, (22, 2)), (12, (12, 1)), (13, (13, 1))])
def test_r1_from_at_least_twelve_units(value, stack):
    """Eleven units in one string are one short of twelve, so R1 of 11 units is two strings of
    22; twelve and more stand as one string."""
    got = trim.r1_stack(value)
    assert (got.series, got.strings) == stack
    assert got.value == value and got.units >= trim.R1_LEAST_UNITS


def test_r1_that_no_stack_draws_fails():
    with pytest.raises(SizerError, match="R1"):
        trim.r1_stack(0.3)


@pytest.fixture(scope="module")
def corner_list(request):
    return core.corners(request.config.rootpath)


@pytest.mark.parametrize("i_ua", [1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0])
def test_strings_across_the_current_range(fit, corner_list, i_ua):
    """R1, R2 and R2' for every branch current of the range (the loop, with its supply cap,
    is sized apart): R1 from twelve units or more, a drawable row, the range covered."""
    d = core.size_at(fit, 8, corner_list, i_ua, None, loop=False)
    assert d.i_ua == pytest.approx(i_ua, rel=0.06)
    assert d.r1.units >= trim.R1_LEAST_UNITS
    assert trim.drawable(d.r1.units, d.n_r2, d.trim.n_low, d.trim.fine.units, 32,
                         d.trim.shunt.units)
    assert d.trim.covers


@pytest.mark.parametrize("i_ua", [1.24, 3.01])
def test_a_current_outside_the_range_names_it(fit, corner_list, i_ua):
    with pytest.raises(SizerError, match="outside the sizer's range of 1.25 to 3 uA"):
        core.size_at(fit, 8, corner_list, i_ua, None, loop=False)


def test_measured_spread_or_the_planning_one(root, tmp_path):
    assert trim.load_spread(tmp_path) == trim.PLANNING
    got = trim.load_spread(root)
    data = tomllib.loads((root / "design/trim_spread.toml").read_text())
    assert (got.low_pct, got.high_pct) == (data["spread"]["low_pct"], data["spread"]["high_pct"])
    assert data["run"]["commit"] in got.source
    (tmp_path / "design").mkdir()
    (tmp_path / "design/trim_spread.toml").write_text("[run]\ncommand = 'x'\n")
    with pytest.raises(SizerError, match="trim_spread.toml"):
        trim.load_spread(tmp_path)


def test_predicted_spread_against_the_measured_one(predicted, root):
    """The sizer's sigma of VREF at code 16 against the mismatch samples' (a second
    simulation), near enough to catch a term twice or half its size."""
    measured = tomllib.loads((root / "design/trim_spread.toml").read_text())["spread"]
    assert predicted["trim"]["predicted_sigma_pct"] == pytest.approx(measured["sigma_pct"],
                                                                      rel=0.25)


@pytest.mark.parametrize("counts, ok", [
    ((3, 30, 26, 32, 10), True), ((3, 30, 27, 32, 7), False), ((2, 20, 17, 32, 6), True),
    ((2, 21, 17, 32, 6), False)])
def test_array_row_takes_one_odd_group(counts, ok):
    assert trim.drawable(*counts) == ok


def test_committed_sizing_is_drawable(root):
    s = load(root / "design/sizing.toml")
    assert trim.drawable(*s.groups.values())


# ---- the committed predictions ------------------------------------------------------------------

def test_predicted_csv_matches_the_sizing(root, predicted):
    rows = np.genfromtxt(root / "design/predicted.csv", delimiter=",", names=True, skip_header=1)
    assert rows["temp_c"][0] == -40 and rows["temp_c"][-1] == 125 and len(rows) == 34
    at = list(rows["temp_c"]).index(25.0)
    vref_27 = np.interp(27.0, rows["temp_c"], rows["vref_v"])
    assert vref_27 == pytest.approx(predicted["predicted"]["vref_v"], abs=2e-5)
    # the slope changes sign once, between 5 C steps around t0_c
    slope = rows["dvref_uv_per_c"]
    assert np.count_nonzero(np.diff(np.sign(slope))) == 1
    t0 = predicted["predicted"]["t0_c"]
    assert slope[at - 2] * (t0 - 15) >= 0


def test_make_size_reproduces_the_committed_files(root, tmp_path):
    assert main(root, out=tmp_path) == 0
    old = (root / "design/sizing.toml").read_text()
    assert differences(old, (tmp_path / "sizing.toml").read_text()) == []
    assert files.csv_differences((root / "design/predicted.csv").read_text(),
                                 (tmp_path / "predicted.csv").read_text()) == []
    assert files.spice_numbers((root / "design/sizing.spice").read_text()) == \
        files.spice_numbers((tmp_path / "sizing.spice").read_text())


def test_size_around_a_current_writes_only_its_folder(root, tmp_path):
    before = {p.name: p.read_bytes() for p in (root / "design").iterdir()}
    assert main(root, i_target_ua=1.5, out=tmp_path / "explore") == 0
    written = sorted(p.name for p in (tmp_path / "explore").iterdir())
    assert written == ["predicted.csv", "sizing.spice", "sizing.toml"]
    got = tomllib.loads((tmp_path / "explore/sizing.toml").read_text())
    assert got["run"]["command"] == "python -m midvbe size --i-ua 1.5"
    assert {p.name: p.read_bytes() for p in (root / "design").iterdir()} == before


# ---- second calculations: the op-amp's gate, the mirror and offset budgets ---------------------

@pytest.fixture(scope="module")
def devices(tmp_path_factory, predicted):
    return loop.characterise(tmp_path_factory.mktemp("mos"), branches_of(predicted))


def branches_of(predicted):
    legs = {name: predicted["loop"][f"{name}_leg_ua"] for name in {**loop.LEGS, **loop.NB_LEGS}}
    return loop.Branches(predicted["loop"]["bias_ua"], legs)


def test_pair_gate_capacitance_against_an_ac_run(tmp_path, predicted):
    """Cgg of one input finger at its share of the tail, from the sizer's operating-point
    read-out, against the gate's AC current at 1 kHz with source, drain and bulk held (a second
    simulation); the input capacitance of the sizing is the fingers of one side."""
    fingers = predicted["amp"]["pair_n"]
    gm_per_a, finger_cgg = loop.characterise(tmp_path / "mos", branches_of(predicted))
    current = predicted["loop"]["tail_ua"] * 1e-6 / 2 / fingers
    w, l = predicted["amp"]["pair_w_um"], predicted["amp"]["pair_l_um"]
    diode = "\n".join([
        "* one input finger as a diode", f".lib {LIB} tt", "vs s 0 3.3",
        f"xm g g s s sky130_fd_pr__pfet_g5v0d10v5 w={w:g} l={l:g}", f"ig g 0 dc {current:.9g}",
        ".control", "set num_threads=1", "op", "let vg = v(g)", "print vg", ".endc", ".end"])
    vg = figures(ngspice(tmp_path / "op", diode), "vg")[0]
    deck = "\n".join([
        "* gate capacitance of one input finger",
        f".lib {LIB} tt",
        "vs s 0 3.3",
        f"vg g 0 dc {vg:.9g} ac 1",
        f"vd d 0 dc {vg:.9g}",
        f"xm d g s s sky130_fd_pr__pfet_g5v0d10v5 w={w:g} l={l:g}",
        ".control", "set num_threads=1", "ac lin 1 1k 1k",
        "let cgg = abs(imag(i(vg))) / (2 * 3.14159265 * 1e3)", "print cgg", ".endc", ".end"])
    cgg = figures(ngspice(tmp_path / "ac", deck), "cgg")[0]
    assert finger_cgg[fingers] == pytest.approx(cgg, rel=0.05)
    assert predicted["loop"]["input_pf"] == pytest.approx(cgg * fingers * 1e12, rel=0.05)


def test_offset_and_mirror_budgets_by_hand(predicted):
    """Pelgrom: sigma(dVT) = A / sqrt(W L) a device, sqrt(2) for a pair, at the card's A; the
    degenerated leg's two terms through gm R at the card's resistor body mismatch."""
    a_p = card.vth_mismatch_mv_um("sky130_fd_pr__pfet_g5v0d10v5")
    amp, legs, budget = predicted["amp"], predicted["mirror"], predicted["budget"]
    pair = math.sqrt(2) * a_p / math.sqrt(amp["pair_n"] * amp["pair_w_um"] * amp["pair_l_um"])
    assert budget["vos_pair_mv"] == pytest.approx(pair, rel=1e-3)
    terms = [budget[f"vos_{name}_mv"] for name in ("pair", "sinks", "top", "bleeders")]
    assert budget["vos_sigma_mv"] == pytest.approx(math.sqrt(sum(v * v for v in terms)),
                                                   rel=1e-6)

    gm_r = budget["mirror_gm_r"]
    area = legs["w_um"] * legs["l_um"] * legs["n_series"]
    device = math.sqrt(2) * budget["mirror_gm_per_a"] / (1 + gm_r) * a_p * 1e-3 \
        / math.sqrt(area) * 100
    units = legs["r_series"] * legs["r_strings"]
    resistor = math.sqrt(2) * card.xhigh_po_mismatch_pct_um() / math.sqrt(1.41 * legs["r_l_um"]) \
        / math.sqrt(units) * gm_r / (1 + gm_r)
    assert budget["mirror_device_pct"] == pytest.approx(device, rel=1e-3)
    assert budget["mirror_resistor_pct"] == pytest.approx(resistor, rel=1e-3)
    assert budget["mirror_sigma_pct"] == pytest.approx(math.hypot(device, resistor), rel=1e-3)
    assert budget["mirror_sigma_pct"] <= mirror.MIRROR_TARGET_PCT
    # R strings of r_series units, r_strings in parallel, keep 8 units of resistance
    assert legs["r_series"] / legs["r_strings"] == mirror.R_UNITS
    # weak inversion bounds gm/I by 1/(n V_T), 29.7 /V at n = 1.3 and 27 C
    assert 2.0 < budget["mirror_gm_per_a"] < 29.7


def test_mirror_matching_by_hand():
    """gm/I 6 /V, gm R 2, 1,600 um2 of gate at 12 mV um, 32 units of 1.41 x 80 um at 4.64 % um:
    device sqrt(2) x 6 / 3 x 0.3 mV = 0.0849 %, resistor sqrt(2) x 0.4369 % / sqrt(32) x 2 / 3
    = 0.0728 %."""
    assert mirror.R_L_UM == 80.0
    device, resistor = mirror.matching(6.0, 2.0, 1600.0, 32, 12.0, 4.64)
    assert device == pytest.approx(0.08485, rel=1e-3)
    assert resistor == pytest.approx(0.07282, rel=1e-3)


@pytest.mark.parametrize("sink, tail, slew", [(1.3e-6, 2.0e-6, 0.13), (2.0e-6, 1.3e-6, 0.13),
                                              (2.0e-6, 2.0e-6, 0.2)])
def test_slew_takes_the_lesser_current_either_order(sink, tail, slew):
    """pgate slews on the lesser of the sinks' and the tail's current: 1.3 uA into 10 pF."""
    assert loop.slew_v_per_us(sink, tail, 10e-12) == pytest.approx(slew, rel=1e-9)


@pytest.mark.parametrize("slew, missed", [(loop.SLEW_MIN_V_PER_US, False),
                                          (loop.SLEW_MIN_V_PER_US * 0.999, True)])
def test_slew_limit(slew, missed):
    d = design({"tt": 9.7})
    d.loop.slew_v_per_us = slew
    assert bool(check_limits(d)) == missed


def test_single_pole_loop_by_hand():
    """No input capacitance and no other pole: |T| = gm_p gm_leg R1 / (2 pi f C), unity at
    10 uS x 2 uS x 40 kOhm / (2 pi x 10 pF) = 12.73 kHz, 90 degrees of margin."""
    ugf, pm = loop.crossing(lambda f: loop.loop_gain(f, 10e-6, 2e-6, 40e3, 20e3, 10e-12, 0.0,
                                                      {}))
    assert ugf == pytest.approx(10e-6 * 2e-6 * 40e3 / (2 * math.pi * 10e-12), rel=1e-6)
    assert pm == pytest.approx(90.0, abs=1e-6)


@pytest.mark.parametrize("pole_hz, margin", [(12.732e3, 51.83), (25.465e3, 65.53)])
def test_second_pole_by_hand(pole_hz, margin):
    """A second pole p at the single-pole crossing f1 (12.73 kHz): |T| = f1 / (f sqrt(1 +
    (f/p)^2)) is 1 at f = 0.786 f1, so the margin is 90 - atan(0.786) = 51.83 degrees; with p at
    2 f1 the crossing is 0.910 f1 and the margin 90 - atan(0.455) = 65.53 degrees."""
    ugf, pm = loop.crossing(lambda f: loop.loop_gain(f, 10e-6, 2e-6, 40e3, 20e3, 10e-12, 0.0,
                                                      {"p": pole_hz}))
    f1 = 10e-6 * 2e-6 * 40e3 / (2 * math.pi * 10e-12)
    x = ugf / pole_hz
    assert f1 / (ugf * math.sqrt(1 + x * x)) == pytest.approx(1.0, rel=1e-6)
    assert pm == pytest.approx(90 - math.degrees(math.atan(x)), abs=1e-6)
    assert pm == pytest.approx(margin, abs=0.1)


def test_a_loop_that_never_crosses_fails():
    with pytest.raises(SizerError, match="does not cross"):
        loop.crossing(lambda f: 0.5 / (1 + 1j * f / 1e3))


# ---- the trimmed-TC prediction against a 40-draw run of the PNP array alone --------------------

def test_trimmed_tc_against_a_40_draw_pnp_run(root, tmp_path, fit, predicted):
    """The same PTAT current into Q1's group, Q2's group and Q4, 40 mismatch draws at tt_mm,
    each trimmed exactly to the target at 27 C: VREF = VBE4 + K (VBE1 - VBE2). The sizer's
    draws of the same terms (mirror and offset at zero) must give the same mean and spread of
    the box TC."""
    s = load(root / "design/sizing.toml")
    net = xschem_netlist(root / "xschem/midvbe_pnp8.sch", tmp_path / "net", tmp_path / "home")
    assert ".subckt midvbe_pnp8" in net
    target = predicted["predicted"]["target_v"]
    deck = "\n".join([
        "* trimmed TC of the PNP array alone, 40 draws",
        f".lib {LIB} tt_mm",
        f".include {tmp_path / 'net/midvbe_pnp8.spice'}",
        "xdut e1 e2 e3 e4 0 midvbe_pnp8",
        f"b1 0 e1 i = {s.i_ua * 1e-6 / 300.15:.9g} * (temper + 273.15)",
        f"b2 0 e2 i = {s.i_ua * 1e-6 / 300.15:.9g} * (temper + 273.15)",
        f"b4 0 e4 i = {s.i_ua * 1e-6 / 300.15:.9g} * (temper + 273.15)",
        "i3 0 e3 dc 1u",
        # seed k for draw k: rndseed alone does not hold the draws from run to run
        ".control", "set num_threads=1", "let draw = 0", "dowhile draw < 40",
        "let seed = draw + 1", "setseed $&seed", "reset",
        "dc temp -40 125 1",
        "let v4 = v(e4)", "let p = v(e1) - v(e2)",
        # row 67 of the sweep is 27 C
        f"let k = ({target:.9g} - v4[67]) / p[67]",
        "let vref = v4 + k * p",
        "let tc_ppm = (vecmax(vref) - vecmin(vref)) / (mean(vref) * 165) * 1e6",
        "echo tc_ppm = $&tc_ppm", "let draw = draw + 1", "end", ".endc", ".end"])
    simulated = np.array(figures(ngspice(tmp_path / "mc", deck), "tc_ppm"))
    assert len(simulated) == 40 and len(set(simulated)) == 40

    pnp = card.pnp(fit.device)
    core = model.Core(fit, 8, s.m1, s.r1_units)
    trim_now = trim.Trim(s.n_r2x_low, trim.Stack(s.fine_series, s.fine_strings),
                         trim.Stack(s.shunt_series, s.shunt_strings), 0, 0, 0, 0, 0)
    modelled = np.concatenate([trim.trimmed_tc(
        core, s.r1_units, trim_now, target, s.m1, pnp["mm_is_sigma"], pnp["xti"], pnp["nf"],
        vos_mv=0.0, mirror_pct=0.0, quantise=False, seed=SEED + r) for r in range(25)])
    print(f"trimmed TC, 40 draws in ngspice: mean {simulated.mean():.2f}, sigma"
          f" {simulated.std(ddof=1):.2f}, worst {simulated.max():.2f} ppm/C; sizer: mean"
          f" {modelled.mean():.2f}, sigma {modelled.std(ddof=1):.2f}; predicted worst of 40"
          f" {predicted['budget']['worst_tc_pnp_only_ppm']:.2f}")
    assert simulated.mean() == pytest.approx(modelled.mean(), rel=0.05)
    assert simulated.std(ddof=1) == pytest.approx(modelled.std(ddof=1), rel=0.35)
    assert simulated.max() == pytest.approx(predicted["budget"]["worst_tc_pnp_only_ppm"],
                                            rel=0.15)


# ---- the mirror's M3 and M4 against M2, on midvbe_mirror's own schematic ----------------------

def test_mirror_ratio_against_the_mirror_cell(root, tmp_path, fit, predicted):
    """The sizer reads M3 and M4 against M2 from a run of one leg with the drains where the
    model puts them; here the rendered midvbe_mirror carries the same drains at 27 C, with
    pgate set by a behavioural source so that M2 carries the branch current (a second
    simulation)."""
    s = load(root / "design/sizing.toml")
    core_ = core.core_of(fit, s.m1, s.r1_units)
    vt = 8.617333262e-5 * 300.15
    va = float(core_._at("vbe_plain", 0, 27.0)) - fit.eta * vt * math.log(s.m1)
    k_top = s.r2x_units() / s.r1_units
    vtop = float(core_.functions(k_top)[0](27.0))
    vr = float(core_.functions(s.n_r2 / s.r1_units, "ptat")[0](27.0))
    xschem_netlist(root / "xschem/midvbe_mirror.sch", tmp_path / "net", tmp_path / "home")
    deck = "\n".join([
        "* midvbe_mirror's legs at the core's drain voltages",
        f".lib {LIB} tt",
        f".include {tmp_path / 'net/midvbe_mirror.spice'}",
        "xdut vdd pgate d1 d2 d3 d4 vdd midvbe_mirror",
        "vvdd vdd 0 3.3",
        # pgate falls as M2's current (into its ammeter v2) falls short of the branch current
        f"bpg pgate 0 v = 1.5 + 1e9 * (i(v2) - {s.i_ua * 1e-6:.9g})",
        f"v1 d1 0 dc {va:.9g}", f"v2 d2 0 dc {va:.9g}", f"v3 d3 0 dc {vr:.9g}",
        f"v4 d4 0 dc {vtop:.9g}",
        ".nodeset v(pgate)=1.7",
        ".options reltol=1e-6", ".control", "set num_threads=1", "op",
        "let m3_pct = (i(v3) / i(v2) - 1) * 100", "let m4_pct = (i(v4) / i(v2) - 1) * 100",
        "let m2_ua = i(v2) * 1e6", "print m3_pct m4_pct m2_ua", ".endc", ".end"])
    out = ngspice(tmp_path / "run", deck)
    m3, m4 = figures(out, "m3_pct")[0], figures(out, "m4_pct")[0]
    print(f"midvbe_mirror at 27 C: M3 {m3:+.4f} %, M4 {m4:+.4f} %, M2"
          f" {figures(out, 'm2_ua')[0]:.4f} uA; sizer {predicted['predicted']['mirror_m3_pct']:+.4f}"
          f" %, {predicted['predicted']['mirror_m4_pct']:+.4f} %")
    assert figures(out, "m2_ua")[0] == pytest.approx(s.i_ua, rel=0.01)
    assert m3 == pytest.approx(predicted["predicted"]["mirror_m3_pct"], rel=0.10)
    assert m4 == pytest.approx(predicted["predicted"]["mirror_m4_pct"], rel=0.10)
    assert m4 < m3 < 0


# ---- the sizer's own checks on its ngspice runs -------------------------------------------------

@pytest.mark.parametrize("ratio, fails", [(1.0499, False), (1.0501, True), (0.9501, False),
                                          (0.9499, True)])
def test_leg_ratio_limit_either_side(ratio, fails):
    i_m2 = np.array([1e-6, 1.3e-6, 1.6e-6])
    i_leg = i_m2 * np.array([1.0, ratio, 1.0])
    if fails:
        with pytest.raises(SizerError, match="M3 over M2"):
            mirror.leg_ratio(i_leg, i_m2, "3")
    else:
        assert mirror.leg_ratio(i_leg, i_m2, "3")[1] == pytest.approx(ratio)


@pytest.mark.parametrize("kind, v_gate, v_more", [("p", 1.900, 1.899), ("n", 1.000, 1.001)])
def test_gm_over_i_by_hand(kind, v_gate, v_more):
    """1 mV for 1 % more current: gm/I = 0.01 / 1.005 / 1 mV = 9.95 /V."""
    assert mirror.gm_over_i(v_gate, v_more, kind, "x") == pytest.approx(9.950249, rel=1e-6)


@pytest.mark.parametrize("kind, v_gate, v_more", [("p", 1.899, 1.900), ("n", 1.001, 1.000),
                                                   ("p", 1.9, 1.9), ("n", 1.0, float("nan"))])
def test_gm_over_i_gate_the_wrong_way_fails(kind, v_gate, v_more):
    with pytest.raises(SizerError, match="did not move"):
        mirror.gm_over_i(v_gate, v_more, kind, "x")


@pytest.mark.parametrize("slope, edge", [(1e-6, 125.0), (-1e-6, -40.0)])
def test_zero_outside_the_range_takes_the_nearer_end(slope, edge):
    """A curve that rises over the whole range peaks past 125 C; one that falls, before -40 C."""
    assert core._zero_or_edge(lambda t: slope + 0 * np.asarray(t)) == edge


# ---- the loop's ngspice read-outs refuse what is not a working circuit -------------------------

class FakeRun(dict):
    """An ngspice result with the named vectors."""


def fake(monkeypatch, vectors):
    monkeypatch.setattr(loop.ngspice, "run", lambda *args, **kwargs: FakeRun(vectors))


@pytest.mark.parametrize("dc, fails", [(18e-6, False), (-18e-6, True), (0.0, True)])
def test_stage_response_needs_a_positive_transconductance(tmp_path, monkeypatch, dc, fails):
    """OUT's AC current for 1 V between the inputs flows out of its source: the stage's gm is
    its negative. A stage that gives none, or the wrong sign, is refused."""
    freqs = np.array([10.0, 1e3])
    fake(monkeypatch, {"frequency": freqs, "i(vout)": np.array([-dc, -dc * 0.9], dtype=complex)})
    branches = loop.Branches(0.4, {"tail": 2.0, "sink": 0.44, "clamp": 0.06, "replica": 0.08,
                                   "casc": 0.16, "tail_replica": 0.06, "bleed": 0.05})
    if fails:
        with pytest.raises(SizerError, match="op-amp stage"):
            loop.stage_response(tmp_path, branches, 9, 0.63, 1.67)
    else:
        got = loop.stage_response(tmp_path, branches, 9, 0.63, 1.67)
        assert got[1][0] == pytest.approx(dc)


@pytest.mark.parametrize("q1, q2, fails", [(1e-13, 1e-12, False), (-1e-13, 1e-12, True),
                                           (1e-13, -1e-12, True)])
def test_pnp_capacitance_must_be_positive_in_either_group(tmp_path, monkeypatch, q1, q2, fails):
    """1 A of AC into an emitter of 20 kohm and C at 10 kHz reads 1 / (1/R + j w C); a group
    whose reading gives no capacitance is refused, in either group."""
    w = 2 * math.pi * 1e4

    def emitter(c):
        return 1 / (1 / 20e3 + 1j * w * c)

    fake(monkeypatch, {"v(eq1)": np.array([emitter(q1)]), "v(eq2)": np.array([emitter(q2)])})
    if fails:
        with pytest.raises(SizerError, match="pnp groups"):
            loop.pnp_admittance(tmp_path, "W3p40L3p40", 1.35e-6, 8)
    else:
        assert loop.pnp_admittance(tmp_path, "W3p40L3p40", 1.35e-6, 8) == \
            pytest.approx((q1, q2), rel=1e-9)


@pytest.mark.parametrize("unit_a, fails", [(0.4e-6, False), (0.049e-6, True), (5.1e-6, True)])
def test_a_bias_cell_that_did_not_start_is_refused(tmp_path, monkeypatch, unit_a, fails):
    """The unit leg must carry between 0.05 and 5 uA at the corner, or the cell did not start."""
    vectors = {"temp-sweep": np.array([-40.0, 27.0, 125.0]), "i(vup)": np.full(3, -0.2e-6)}
    vectors |= {f"i(vm{name})": np.full(3, -unit_a)
                for name in ("unit", *loop.LEGS, *loop.NB_LEGS)}
    fake(monkeypatch, vectors)
    tt = Corner("tt", "tt", 3.3, 27.0, "nom")
    if fails:
        with pytest.raises(SizerError, match="not started"):
            loop.bias_currents(tmp_path, [tt])
    else:
        branches, pullup = loop.bias_currents(tmp_path, [tt])
        assert branches["tt"].unit == pytest.approx(0.4) and pullup["tt"] == pytest.approx(0.2)


def test_a_response_between_its_points_by_hand():
    """Half-way in log frequency between 1 and 100 Hz the response is the mean of the two."""
    assert mirror.at_frequency([1.0, 100.0], [1 + 0j, 3 - 2j], 10.0) == pytest.approx(2 - 1j)
