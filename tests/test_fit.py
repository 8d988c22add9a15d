# ----------------------------------------------------------------------------------------------
# test_fit.py: the device fit, its limits and its inputs
# ----------------------------------------------------------------------------------------------
import math
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from scipy.optimize import brentq

from midvbe import card, fit, ngspice

from conftest import listed_miss

KNOWN = fit.PnpFit(eta=1.0175, m=1.44, eg_ev=1.096, ln_b=-28.36)
PAIR = (1.0147, -0.0061, 0.0123)
DEVICE = fit.Device("W3p40L3p40", (fit.PLAN_CURRENTS_UA,), "synthetic")


# ---- synthetic sweeps -------------------------------------------------------------------------

def pair_dv(t_c, coefficients=PAIR):
    u = 300.15 / (t_c + fit.KELVIN) - 1
    eta = coefficients[0] + coefficients[1] * u + coefficients[2] * u ** 2
    return eta * fit.thermal_voltage(t_c + fit.KELVIN) * math.log(8)


def write_sweeps(folder, params=KNOWN, bump_mv=0.0, devices=(DEVICE,)):
    """Sweep files of the fit's form, with a bump (mV, largest at 125 C, 8 uA) if asked."""
    folder.mkdir(parents=True, exist_ok=True)
    for device in devices:
        rows = []
        for i_ua in device.currents_ua:
            for t in fit.SWEEP_TEMPS_C:
                v = params.vbe(t + fit.KELVIN, i_ua * 1e-6)
                v += bump_mv * 1e-3 * (i_ua / 8.0) * max(0.0, (t - 100) / 25) ** 2
                rows.append((t, i_ua, v, i_ua * 1e-6, i_ua * 1e-7))
        fit._write_csv(folder / f"pnp_{device.name}.csv", fit.PNP_COLUMNS, rows)
        if device.name == fit.PAIR_DEVICE:
            fit._write_csv(folder / f"pair_{device.name}.csv", fit.PAIR_COLUMNS,
                           [(t, i_ua, pair_dv(t)) for i_ua in fit.PAIR_LEVELS_UA
                            for t in fit.FIT_TEMPS_C])
    fit._write_csv(folder / "res_xhigh_po.csv", fit.RES_COLUMNS,
                   [(t, 13486.0 * (1 - 1e-7 * (t - 27) ** 2)) for t in fit.FIT_TEMPS_C])


@pytest.fixture
def project(tmp_path):
    """A project root with an empty pending list and synthetic sweeps in build/fit."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/pending").write_text("# open items\n")
    write_sweeps(tmp_path / "build/fit")
    return tmp_path


def run_fit(root, **kw):
    out = root / "fit.toml"
    code = fit.main(root, out=out, devices=kw.pop("devices", (DEVICE,)), sweep=False, **kw)
    return code, out


# ---- the fit recovers what made the data --------------------------------------------------------

def test_synthetic_parameters_recovered(project):
    code, out = run_fit(project)
    assert code == 0
    got = tomllib.loads(out.read_text())["pnp"]["W3p40L3p40"]
    assert got["eta"] == pytest.approx(KNOWN.eta, rel=1e-3)
    assert got["eg_ev"] == pytest.approx(KNOWN.eg_ev, rel=1e-3)
    assert got["m"] == pytest.approx(KNOWN.m, abs=0.02)
    assert got["residual_max_mv"] < 1e-3 and got["dvdt_diff_max_uv_per_c"] < 0.1


def test_fit_from_a_poor_start():
    t = np.repeat(np.array(fit.FIT_TEMPS_C) + fit.KELVIN, 3)
    i = np.tile([0.5e-6, 2e-6, 8e-6], len(fit.FIT_TEMPS_C))
    got = fit.fit_vbe(t, i, KNOWN.vbe(t, i))
    assert (got.eta, got.m, got.eg_ev) == pytest.approx((KNOWN.eta, KNOWN.m, KNOWN.eg_ev),
                                                        rel=1e-6)


def test_one_current_does_not_converge_and_writes_nothing(project):
    one = fit.Device("W3p40L3p40", ((2.0,),), "one current")
    write_sweeps(project / "build/fit", devices=(one,))
    code, out = run_fit(project, devices=(one,))
    assert code == 1 and not out.exists()


def test_closed_form_derivative_against_numeric_one_point():
    t, i, h = 300.15, 2e-6, 0.01
    numeric = (KNOWN.vbe(t + h, i) - KNOWN.vbe(t - h, i)) / (2 * h)
    assert KNOWN.dvbe_dt(t, i) == pytest.approx(numeric, abs=0.1e-6)
    # about -1.9 mV/K at 2 uA: a swapped Eg sign or a factor 2 in V_T is far outside
    assert -2.2e-3 < KNOWN.dvbe_dt(t, i) < -1.6e-3


# ---- second calculation against the kit's model card -------------------------------------------

def gummel_poon_vbe(values, t_c, i_a):
    """V_BE of the card by hand, I_C = IS(T) exp(V_BE / (NF V_T)) / qb, with
    IS(T) = IS (T/Tnom)^XTI exp((T/Tnom - 1) EG/V_T) and the base charge qb of VAR and IKF
    (V_BC = 0). The card's VAR of 4.3 V alone moves V_BE by about 4.5 mV, so qb stays in."""
    t, tnom = t_c + fit.KELVIN, values["tnom_c"] + fit.KELVIN
    vt = fit.K_B * t / fit.Q_E
    is_t = values["is_a"] * (t / tnom) ** values["xti"] * math.exp(
        (t / tnom - 1) * values["eg_ev"] / vt)

    def excess(v):
        forward = is_t * (math.exp(v / (values["nf"] * vt)) - 1)
        q1 = 1 / (1 - v / values["var_v"])
        qb = q1 / 2 * (1 + math.sqrt(1 + 4 * forward / values["ikf_a"]))
        return forward / qb - i_a

    return brentq(excess, 0.2, 1.2, xtol=1e-12)


def test_committed_fit_against_the_card(root):
    committed = tomllib.loads((root / "design/fit.toml").read_text())
    for name in ("W3p40L3p40", "W0p68L0p68"):
        got = committed["pnp"][name]
        values = card.pnp(name)
        params = fit.PnpFit(got["eta"], got["m"], got["eg_ev"], got["ln_b"])
        i_a = 2e-6 if name == "W3p40L3p40" else got["currents_ua"][1] * 1e-6
        hand = gummel_poon_vbe(values, 27.0, i_a)
        assert params.vbe(27 + fit.KELVIN, i_a) == pytest.approx(hand, abs=1e-3), name
    # the hand value itself, about 0.70 V at 2 uA and 27 C
    assert 0.68 < gummel_poon_vbe(card.pnp("W3p40L3p40"), 27.0, 2e-6) < 0.71


@pytest.mark.parametrize("name", ["W3p40L3p40", "W0p68L0p68"])
def test_committed_eta_against_the_cards_nf(root, name):
    got = tomllib.loads((root / "design/fit.toml").read_text())["pnp"][name]
    error_pct = (got["eta"] / card.pnp(name)["nf"] - 1) * 100
    if abs(error_pct) > 3:
        listed_miss(root, f"midvbe:test:fit_eta:{name}", f"{error_pct:.2g} %")
    else:
        assert abs(error_pct) <= 3


def test_card_alpha_against_hand_values():
    r = card.xhigh_po()
    assert (r["tc1"], r["tc2"], r["tnom_c"]) == pytest.approx((-2.47e-3, 2.7e-6, 25.0))
    for t, hand in ((-40, 1.56), (27, 1.74), (125, 1.99)):
        assert fit.card_alpha(t, r["tc1"], r["tc2"], r["tnom_c"]) == pytest.approx(hand, abs=0.01)


def test_fit_unit_is_the_arrays_unit(root):
    from midvbe.sizing import load
    s = load(root / "design/sizing.toml")
    got = tomllib.loads((root / "design/fit.toml").read_text())["resistor"]
    assert (got["w_um"], got["l_um"]) == (s.w_um, s.l_um)
    assert got["model"] == f"sky130_fd_pr__{s.res_model}"


# ---- limits and picks -------------------------------------------------------------------------

def attempt_with(residual_max_mv, dvdt_max):
    values = np.array([0.1, -residual_max_mv, 0.2])
    return fit.Attempt((0.5, 2.0, 8.0), KNOWN, np.array([-40.0, 27.0, 125.0]),
                       np.array([0.5, 2.0, 8.0]), values, np.array([1.0, 2.0, -dvdt_max]))


@pytest.mark.parametrize("residual, dvdt, missed", [
    (0.99, 9.9, []),
    (1.01, 9.9, ["residual"]),
    (0.99, 10.1, ["dvdt"]),
    (1.01, 10.1, ["residual", "dvdt"]),
])
def test_limits_just_either_side(residual, dvdt, missed):
    outcome = fit.Outcome()
    a = attempt_with(residual, dvdt)
    outcome.devices["W3p40L3p40"] = (DEVICE, a, [a])
    assert [key.rsplit(":", 1)[1] for key, *_ in outcome.misses()] == missed


def test_largest_pick_both_orders():
    assert fit.largest([0.3, -0.9]) == 1
    assert fit.largest([-0.9, 0.3]) == 0
    assert fit.largest([0.2, 0.7, -0.1]) == 1
    with pytest.raises(fit.FitError):
        fit.largest([])
    with pytest.raises(fit.FitError):
        fit.largest([0.1, float("nan")])


def test_kept_attempt_both_orders():
    first, better = attempt_with(0.9, 9.0), attempt_with(0.2, 2.0)
    assert fit.keep([first, better]) is first
    assert fit.keep([better, first]) is better
    # none meets both limits: the least share, in either order
    poor, poorer = attempt_with(0.3, 21.9), attempt_with(0.5, 25.4)
    assert fit.keep([poorer, poor]) is poor
    assert fit.keep([poor, poorer]) is poor
    # just past a limit is not a pass
    assert fit.keep([attempt_with(1.01, 2.0), better]) is better


def test_choice_both_ways(monkeypatch):
    outcome = fit.Outcome()
    large, small = attempt_with(0.2, 2.5), attempt_with(0.6, 21.9)
    outcome.devices = {"W3p40L3p40": (DEVICE, large, [large]),
                       "W0p68L0p68": (DEVICE, small, [small])}
    assert fit.choose(outcome)[0] == "W3p40L3p40"
    outcome.devices = {"W3p40L3p40": (DEVICE, small, [small]),
                       "W0p68L0p68": (DEVICE, large, [large])}
    # smaller fit errors alone do not choose the small device: its IS mismatch is larger
    assert fit.choose(outcome)[0] == "W3p40L3p40"
    sigma = {"W3p40L3p40": 0.02, "W0p68L0p68": 0.002}
    monkeypatch.setattr(fit.card, "pnp", lambda name: {"mm_is_sigma": sigma[name]})
    assert fit.choose(outcome)[0] == "W0p68L0p68"


# ---- missed limits and signoff/pending --------------------------------------------------------

def test_unlisted_miss_fails_and_listed_miss_passes(project, capsys):
    write_sweeps(project / "build/fit", bump_mv=3.0)
    code, out = run_fit(project)
    assert code == 1
    written = tomllib.loads(out.read_text())["pnp"]["W3p40L3p40"]
    assert written["residual"] == "missed"
    best = written["residual_max_mv"]
    assert "does not list" in capsys.readouterr().err

    (project / "signoff/pending").write_text(
        f"midvbe:fit:W3p40L3p40:residual  best {best:.3g} mV against 1 mV\n"
        f"midvbe:fit:W3p40L3p40:dvdt      best {written['dvdt_diff_max_uv_per_c']:.3g} uV/C\n")
    code, _ = run_fit(project)
    assert code == 0
    assert "missed: midvbe:fit:W3p40L3p40:residual" in capsys.readouterr().out


def test_listed_miss_without_its_figure_fails(project):
    write_sweeps(project / "build/fit", bump_mv=3.0)
    (project / "signoff/pending").write_text(
        "midvbe:fit:W3p40L3p40:residual  a figure of another run, best 9.99 mV\n")
    assert run_fit(project)[0] == 1


# ---- broken inputs ----------------------------------------------------------------------------

def fails_and_writes_nothing(project, capsys, says: str) -> None:
    code, out = run_fit(project)
    assert code == 1 and not out.exists()
    assert says in capsys.readouterr().err


def edit_sweep(project, name: str, edit) -> None:
    path = project / "build/fit" / name
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")


@pytest.mark.parametrize("name", ["res_xhigh_po.csv", "pair_W3p40L3p40.csv"])
def test_missing_sweep_file(project, capsys, name):
    (project / "build/fit" / name).unlink()
    fails_and_writes_nothing(project, capsys, f"{name}: no such sweep file")


@pytest.mark.parametrize("edit, says", [
    (lambda lines: lines[:5] + ["-30,0.5,0.8x,5e-07,5e-08"] + lines[6:], "line 6: garbled"),
    (lambda lines: lines[:5] + ["-30,0.5,0.8"] + lines[6:], "line 6: garbled"),
    (lambda lines: lines[:5] + ["-30,0.5,nan,5e-07,5e-08"] + lines[6:], "line 6: garbled"),
    (lambda lines: lines[:5] + lines[6:], "0.5 uA: missing -25 C"),
    (lambda lines: ["temp,set,vbe,ic,ib"] + lines[1:], "line 1: expected the header"),
    (lambda lines: [], "line 1: expected the header"),
])
def test_broken_sweep_file(project, capsys, edit, says):
    edit_sweep(project, "pnp_W3p40L3p40.csv", edit)
    fails_and_writes_nothing(project, capsys, says)


def test_missing_pending_list_fails_a_miss(project, capsys):
    write_sweeps(project / "build/fit", bump_mv=3.0)
    (project / "signoff/pending").unlink()
    code, out = run_fit(project)
    assert code == 1 and not out.exists()
    assert "pending: no such file" in capsys.readouterr().err


def test_ngspice_error_writes_nothing(tmp_path, capsys):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/pending").write_text("")
    nokit = fit.Device("W9p99L9p99", ((0.5, 2.0, 8.0),), "no such device")
    code = fit.main(tmp_path, out=tmp_path / "fit.toml", devices=(nokit,))
    assert code == 1 and not (tmp_path / "fit.toml").exists()
    err = capsys.readouterr().err
    assert "unknown subckt" in err and "pnp_W9p99L9p99.spice" in err and ".log" in err


# ---- the committed file -----------------------------------------------------------------------

def test_comparison_at_six_digits():
    base = '[run]\ndate = "2026-12-25"\n[a]\nx = 1.234567\ny = [1.0, 2.0]\n'
    assert fit.differences(base, base.replace("2026-12-25", "2027-01-01")) == []
    assert fit.differences(base, base.replace("1.234567", "1.2345671")) == []
    assert fit.differences(base, base.replace("1.234567", "1.234587")) == ["a.x"]
    assert fit.differences(base, base.replace("2.0]", "2.0, 3.0]")) == ["a.y"]
    assert fit.differences(base, base.replace("y = [1.0, 2.0]\n", "")) == ["a.y"]
    assert fit.differences(base, "[run\n")[0].startswith("not TOML")


def test_make_fit_reproduces_the_committed_file(root, tmp_path):
    shutil.copytree(root / "signoff", tmp_path / "signoff")
    shutil.copytree(root / "design", tmp_path / "design")
    code = fit.main(tmp_path, out=tmp_path / "fit.toml", work=tmp_path / "build/fit")
    assert code == 0
    new = (tmp_path / "fit.toml").read_text()
    assert fit.differences((root / "design/fit.toml").read_text(), new) == []
    assert new.splitlines()[0] == fit.HEADER


def resistance_by_op(folder, t_c, volts):
    """A second run: .op at one temperature, the unit across a voltage, R = V / I."""
    body = (f"vtop top 0 dc {fit.RESISTOR_FOOT_V + volts:.9g}\n"
            f"vfoot foot 0 dc {fit.RESISTOR_FOOT_V:g}\n"
            f"xr top foot 0 {fit.RESISTOR_MODEL} l={fit.RESISTOR_L_UM:g}\n"
            f".options reltol=1e-6\n.temp {t_c:g}\n.op\n")
    result = ngspice.run(f"rop_{t_c:g} op".replace("-", "m"), body, folder)
    return volts / result["i(vfoot)"][0]


def test_fitted_resistor_against_a_second_run(root, tmp_path):
    got = tomllib.loads((root / "design/fit.toml").read_text())["resistor"]
    volts = got["r27_ohm"] * got["current_ua"] * 1e-6

    def fitted(t):
        dt = t - 27
        return got["r27_ohm"] * (1 + got["a1_per_c"] * dt + got["a2_per_c2"] * dt ** 2)

    temps = (-40.0, 27.0, 125.0)
    with ThreadPoolExecutor(max_workers=2) as pool:
        second = list(pool.map(lambda t: resistance_by_op(tmp_path / f"t{t:g}", t, volts), temps))
    for t, r in zip(temps, second):
        # the unit moves 0.1 % over the range, so 0.01 % sees a swapped or missing T term
        assert fitted(t) == pytest.approx(r, rel=1e-4), t


# ---- eta of the pair --------------------------------------------------------------------------

def test_pair_fit_recovers_its_coefficients():
    temps = np.array(fit.FIT_TEMPS_C)
    got = fit.fit_pair(temps, [pair_dv(t) for t in temps])
    assert (got["e0"], got["e1"], got["e2"]) == pytest.approx(PAIR, abs=1e-9)
    assert got["residual_max_uv"] < 1e-6


def test_pair_fit_against_hand_value_at_27c():
    """At 27 C, u = 0: VBE1 - VBE2 = e0 V_T ln 8, V_T = 25.865 mV by hand."""
    temps = np.array(fit.FIT_TEMPS_C)
    got = fit.fit_pair(temps, [pair_dv(t) for t in temps])
    assert got["e0"] * 25.865e-3 * math.log(8) == pytest.approx(pair_dv(27.0), rel=1e-4)


def test_pair_fit_written_to_the_fit_file(project):
    code, out = run_fit(project)
    assert code == 0
    pair = tomllib.loads(out.read_text())["pnp"]["W3p40L3p40"]["pair"]
    assert pair["levels_ua"] == list(fit.PAIR_LEVELS_UA)
    assert pair["e0"] == pytest.approx([PAIR[0]] * 3, abs=1e-6)


@pytest.mark.parametrize("edit, says", [
    (lambda rows: [r for r in rows if not r.startswith("-40,0.25,")], "pair at 0.25 uA"),
    (lambda rows: [r.replace(",0.0", ",-0.0") if r.startswith("25,0.5,") else r for r in rows],
     "not positive"),
    (lambda rows: rows[:5] + ["27,0.5,abc"] + rows[5:], "27,0.5,abc"),
])
def test_broken_pair_sweep_fails(project, capsys, edit, says):
    edit_sweep(project, "pair_W3p40L3p40.csv", edit)
    fails_and_writes_nothing(project, capsys, says)
