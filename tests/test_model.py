# ----------------------------------------------------------------------------------------------
# test_model.py: V_R(T), its derivatives and the fit file reader
# ----------------------------------------------------------------------------------------------
import dataclasses
import math
import shutil

import numpy as np
import pytest

from midvbe import model
from midvbe.sizer.__main__ import main as size_main

K_OVER_Q = 8.617333262e-5
FIT = "design/fit.toml"


@pytest.fixture(scope="module")
def fit(request):
    return model.load_fit(request.config.rootpath / FIT)


def ideal(fit: model.Fit) -> model.Fit:
    """The committed fit with alpha = 1: beta far above 1, a resistor flat in T, and eta_pair the
    V_BE fit's eta at every current."""
    return dataclasses.replace(
        fit, beta_coefficients=tuple((math.log(1e9), 0.0, 0.0) for _ in fit.beta_currents_a),
        pair_coefficients=tuple((fit.eta, 0.0, 0.0) for _ in fit.pair_levels_a),
        a1_per_c=0.0, a2_per_c2=0.0)


# ---- hand value of K ----------------------------------------------------------------------------

def hand_k(fit: model.Fit, i_a: float, vt_scale: float = 1.0, alpha_sign: float = 1.0) -> float:
    """First-order K = -(dV_BE/dT) / (eta (k/q) ln n) at 27 C for I proportional to T, from the
    lecture notes' V_BE = eta V_T ln(I / I_S) with I_S = b T^(4+m) exp(-Eg/kT):
    dV_BE/dT = (V_BE - eta Eg) / T - eta (k/q) (4 + m - alpha), alpha = 1."""
    t = 300.15
    vt = K_OVER_Q * t * vt_scale
    ln_is = fit.ln_b + (4 + fit.m) * math.log(t) - fit.eg_ev / (K_OVER_Q * t)
    vbe = fit.eta * vt * (math.log(i_a) - ln_is)
    dvbe = (vbe - fit.eta * fit.eg_ev) / t - fit.eta * K_OVER_Q * (4 + fit.m - alpha_sign)
    return -dvbe / (fit.eta * K_OVER_Q * math.log(8))


def model_k(fit: model.Fit) -> tuple[float, float]:
    core = model.Core(ideal(fit), 8, 4, 3)
    vbe, dv, dvbe, ddv = core.parts_at(27.0)
    return -dvbe / ddv, core.i27


def test_k_against_hand_value_at_alpha_one(fit):
    k, i27 = model_k(fit)
    assert k == pytest.approx(hand_k(fit, i27), rel=0.01)
    assert 8 < k < 12


@pytest.mark.parametrize("scale, sign", [(2.0, 1.0), (0.5, 1.0), (1.0, -1.0)])
def test_hand_value_catches_vt_and_alpha_errors(fit, scale, sign):
    """A factor of 2 in V_T, or the alpha term's sign, moves K by more than the 1 %."""
    k, i27 = model_k(fit)
    assert abs(hand_k(fit, i27, scale, sign) / k - 1) > 0.03


# ---- sympy derivatives against the model's own differences -----------------------------------

@pytest.mark.parametrize("t_c", [-30.0, 27.0, 110.0])
@pytest.mark.parametrize("k", [9.95, 10.0])
def test_derivatives_against_numeric_difference(fit, t_c, k):
    v, d1, d2 = model.Core(fit, 8, 4, 3).functions(k)
    h = 0.01
    numeric1 = (v(t_c + h) - v(t_c - h)) / (2 * h)
    numeric2 = (v(t_c + h) - 2 * v(t_c) + v(t_c - h)) / h ** 2
    assert float(d1(t_c)) == pytest.approx(float(numeric1), abs=2e-9)
    assert float(d2(t_c)) == pytest.approx(float(numeric2), rel=1e-3, abs=1e-10)


def test_alpha_is_not_one(fit):
    """The PTAT current through the fitted R(T) and beta(T): alpha moves from 1 over the range."""
    core = model.Core(fit, 8, 4, 3)
    t = np.array([-40.0, 27.0, 125.0])
    i = core.current(t)
    alpha = np.gradient(np.log(i), np.log(t + model.KELVIN))
    assert np.all(np.abs(alpha - 1) > 1e-4)


# ---- zero-TC solver ---------------------------------------------------------------------------

def test_zero_inside_the_range():
    assert model.zero_tc(lambda t: 1e-6 * (30.0 - np.asarray(t))) == pytest.approx(30.0, abs=1e-6)


def test_zero_at_a_grid_point():
    assert model.zero_tc(lambda t: 1e-6 * (27.5 - np.asarray(t))) == pytest.approx(27.5, abs=1e-6)


def test_no_zero_is_an_error():
    with pytest.raises(model.ModelError, match="no zero in -40..125 C"):
        model.zero_tc(lambda t: 1e-6 * (200.0 - np.asarray(t)))


def test_two_zeros_are_an_error():
    with pytest.raises(model.ModelError, match="2 zeros"):
        model.zero_tc(lambda t: 1e-9 * (np.asarray(t) - 0.0) * (np.asarray(t) - 80.0))


def test_box_tc_by_hand():
    # 1.2 V +- 1 mV over 165 C: 2 mV / (1.2 V x 165 C) = 10.1 ppm/C
    assert model.box_tc_ppm([1.199, 1.2, 1.201]) == pytest.approx(2e-3 / (1.2 * 165) * 1e6)


# ---- a bad fit file fails, names the file and the key, and the sizer writes nothing ------------

def edits():
    def drop(key):
        return lambda text: "\n".join(l for l in text.splitlines()
                                      if not l.startswith(f"{key} ")) + "\n"
    return [
        (None, "no such file"),
        (lambda text: text.replace("[resistor]", "[resistor", 1), "not TOML"),
        (drop("eta"), "[pnp.W3p40L3p40]: no eta"),
        (drop("r27_ohm"), "[resistor]: no r27_ohm"),
        (drop("e1"), "[pnp.W3p40L3p40].pair.e1"),
        (lambda text: text.replace('device = "W3p40L3p40"', 'device = "W9p99"', 1),
         "[pnp.W9p99]: missing"),
        (drop("tc1"), "[resistor.card]: no tc1"),
    ]


@pytest.mark.parametrize("edit, says", edits())
def test_bad_fit_file_fails_and_writes_nothing(tmp_path, capsys, request, edit, says):
    root = tmp_path / "project"
    (root / "design").mkdir(parents=True)
    (root / "signoff").mkdir()
    shutil.copy(request.config.rootpath / "signoff/bandgap.limits.toml", root / "signoff")
    fit_path = root / FIT
    if edit is not None:
        fit_path.write_text(edit((request.config.rootpath / FIT).read_text()))
    with pytest.raises(model.ModelError) as err:
        model.load_fit(fit_path)
    assert says in str(err.value) and str(fit_path) in str(err.value)

    out = tmp_path / "out"
    before = sorted(p.name for p in (root / "design").iterdir())
    assert size_main(root, out=out) == 1
    said = capsys.readouterr().err
    assert says in said and str(fit_path) in said
    assert sorted(p.name for p in (root / "design").iterdir()) == before
    assert not out.exists() or not any(out.iterdir())


# ---- the mirror's legs ------------------------------------------------------------------------

def test_mirror_ratio_by_hand(fit):
    """M3 0.3 % low: VR_PTAT moves by eta V_T ln(0.997) + K dv (0.997 - 1) at 27 C."""
    ideal_core = model.Core(fit, 8, 4, 3)
    low = model.Core(fit, 8, 4, 3, mirror=((0.997,), (1.0,)))
    k = 10.0
    vbe, dv, _, _ = ideal_core.parts_at(27.0, "ptat")
    hand = fit.eta * K_OVER_Q * 300.15 * math.log(0.997) + k * dv * (0.997 - 1)
    shift = low.functions(k, "ptat")[0](27.0) - ideal_core.functions(k, "ptat")[0](27.0)
    assert float(shift) == pytest.approx(hand, rel=1e-6)
    # VREF's leg and the branch current are untouched
    assert float(low.functions(k)[0](27.0)) == float(ideal_core.functions(k)[0](27.0))
    assert float(low.current(27.0)) == float(ideal_core.current(27.0))


def test_mirror_ratio_slope_enters_the_derivative(fit):
    """A ratio falling by 1e-5 /K lowers dVR/dT by about K dv 1e-5 at 27 C."""
    ideal_core = model.Core(fit, 8, 4, 3)
    sloped = model.Core(fit, 8, 4, 3, mirror=((1.0,), (1.0, -1e-5)))
    k = 10.0
    dv = ideal_core.parts_at(27.0)[1]
    change = sloped.functions(k)[1](27.0) - ideal_core.functions(k)[1](27.0)
    hand = -1e-5 * (k * dv + fit.eta * K_OVER_Q * 300.15)
    assert float(change) == pytest.approx(hand, rel=1e-3)
