# ----------------------------------------------------------------------------------------------
# midvbe/model.py: V_R(T) of both outputs from the device fit
# ----------------------------------------------------------------------------------------------
# V_R(T) = V_BE(r I_C(T), T) + K eta_pair(T) V_T ln(n) r(T): the lecture notes' bandgap voltage
# with the fitted V_BE, the PTAT current I_E = eta_pair V_T ln n / R1(T) through the unit resistor
# as ngspice simulates it, Q3's I_C = alpha I_E with alpha = beta / (1 + beta) from the fitted
# beta(T) at its unit current, and r(T) the output leg's current against M2's.
# eta_pair(T) is the fit's eta of VBE1 - VBE2 at equal PTAT emitter currents into one unit and
# an n-th of it, at Q1's unit current, not the V_BE fit's one eta: the card's reverse Early
# voltage and the two units' unequal alpha move it over the range, and K multiplies that at VREF.
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import sympy as sp
from scipy.optimize import brentq

K_B = 1.380649e-23
Q_E = 1.602176634e-19
KELVIN = 273.15
T27 = 27.0 + KELVIN
RANGE_C = (-40.0, 125.0)

DEVICE_KEYS = ("eta", "m", "eg_ev", "ln_b")
RESISTOR_KEYS = ("r27_ohm", "a1_per_c", "a2_per_c2")
CARD_KEYS = ("tc1", "tc2", "tnom_c")
BETA_KEYS = ("c0", "c1", "c2")
PAIR_KEYS = ("e0", "e1", "e2")
LEGS = ("plain", "ptat", "ref")
IDEAL_MIRROR = ((1.0,), (1.0,))


class ModelError(ValueError):
    """A fit file that the model cannot read, or a curve without one zero-TC temperature."""


# ---- the fit file -------------------------------------------------------------------------------


@dataclass(frozen=True)
class Fit:
    device: str
    eta: float
    m: float
    eg_ev: float
    ln_b: float
    beta_currents_a: tuple[float, ...]
    beta_coefficients: tuple[tuple[float, float, float], ...]
    pair_levels_a: tuple[float, ...]
    pair_coefficients: tuple[tuple[float, float, float], ...]
    r27_ohm: float
    a1_per_c: float
    a2_per_c2: float
    card_tc1: float
    card_tc2: float
    card_tnom_c: float
    unit_w_um: float
    unit_l_um: float


def _get(table, key, path, where):
    if not isinstance(table, dict) or key not in table:
        raise ModelError(f"{path}: {where}: no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise ModelError(f"{path}: {where}.{key}: {value!r} is not a value")
    if not isinstance(value, str) and not math.isfinite(value):
        raise ModelError(f"{path}: {where}.{key}: {value!r} is not finite")
    return value


def _number(table, key, path, where) -> float:
    value = _get(table, key, path, where)
    if isinstance(value, str):
        raise ModelError(f"{path}: {where}.{key}: {value!r} is not a number")
    return float(value)


def load_fit(path: str | Path = "design/fit.toml") -> Fit:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as err:
        raise ModelError(f"{path}: not TOML: {err}") from None
    device = _get(data.get("choice"), "device", path, "[choice]")
    pnp = data.get("pnp", {}).get(device)
    where = f"[pnp.{device}]"
    if not isinstance(pnp, dict):
        raise ModelError(f"{path}: {where}: missing")
    for key in ("residual", "dvdt"):
        if _get(pnp, key, path, where) != "met":
            raise ModelError(f"{path}: {where}.{key}: the fit of the chosen device is not met")
    values = {k: _number(pnp, k, path, where) for k in DEVICE_KEYS}

    currents = pnp.get("currents_ua")
    fits = pnp.get("beta_fit")
    if not isinstance(currents, list) or len(currents) < 2 or not isinstance(fits, dict):
        raise ModelError(f"{path}: {where}: no currents_ua or beta_fit")
    coefficients = []
    for i_ua in currents:
        key = f"ic_{i_ua:g}ua".replace(".", "p")
        table = fits.get(key)
        coefficients.append(tuple(_number(table, k, path, f"{where}.beta_fit.{key}")
                                  for k in BETA_KEYS))

    pair = pnp.get("pair")
    levels = pair.get("levels_ua") if isinstance(pair, dict) else None
    if not isinstance(levels, list) or len(levels) < 2:
        raise ModelError(f"{path}: {where}.pair: no levels_ua")
    rows = []
    for key in PAIR_KEYS:
        row = pair.get(key)
        if (not isinstance(row, list) or len(row) != len(levels)
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                           and math.isfinite(v) for v in row)):
            raise ModelError(f"{path}: {where}.pair.{key}: not {len(levels)} numbers")
        rows.append([float(v) for v in row])
    if not all(isinstance(v, (int, float)) and v > 0 for v in levels):
        raise ModelError(f"{path}: {where}.pair.levels_ua: not positive numbers")

    resistor = data.get("resistor")
    r = {k: _number(resistor, k, path, "[resistor]") for k in RESISTOR_KEYS}
    if r["r27_ohm"] <= 0:
        raise ModelError(f"{path}: [resistor].r27_ohm: not positive")
    card = {k: _number(resistor.get("card") if isinstance(resistor, dict) else None, k, path,
                       "[resistor.card]") for k in CARD_KEYS}
    return Fit(device=device, **values,
               beta_currents_a=tuple(float(i) * 1e-6 for i in currents),
               beta_coefficients=tuple(coefficients),
               pair_levels_a=tuple(float(i) * 1e-6 for i in levels),
               pair_coefficients=tuple(zip(*rows)), **r,
               card_tc1=card["tc1"], card_tc2=card["tc2"], card_tnom_c=card["tnom_c"],
               unit_w_um=_number(resistor, "w_um", path, "[resistor]"),
               unit_l_um=_number(resistor, "l_um", path, "[resistor]"))


# ---- the symbolic model ---------------------------------------------------------------------------


T = sp.Symbol("T", positive=True)


def _in_ln_i(currents_a, coefficients, i_a: float) -> tuple[float, ...]:
    """Coefficients at a current, linear in ln I between the tabulated currents and beyond
    the end ones."""
    x = np.log(np.asarray(currents_a))
    order = np.argsort(x)
    x = x[order]
    table = np.asarray(coefficients)[order]
    at = math.log(i_a)
    k = int(np.clip(np.searchsorted(x, at) - 1, 0, len(x) - 2))
    share = (at - x[k]) / (x[k + 1] - x[k])
    return tuple(float(v) for v in table[k] + share * (table[k + 1] - table[k]))


def beta_coefficients(fit: Fit, i_a: float) -> tuple[float, float, float]:
    """The fitted ln beta coefficients at a unit collector current."""
    return _in_ln_i(fit.beta_currents_a, fit.beta_coefficients, i_a)


def pair_coefficients(fit: Fit, i_a: float) -> tuple[float, float, float]:
    """eta_pair's coefficients at Q1's unit emitter current at 27 C."""
    return _in_ln_i(fit.pair_levels_a, fit.pair_coefficients, i_a)


def beta_expr(fit: Fit, i_a: float):
    c0, c1, c2 = beta_coefficients(fit, i_a)
    x = sp.log(T / T27)
    return sp.exp(c0 + c1 * x + c2 * x ** 2)


def alpha_expr(fit: Fit, i_a: float):
    beta = beta_expr(fit, i_a)
    return beta / (1 + beta)


def unit_resistance(fit: Fit, card: bool = False):
    """One unit of the fit's resistor against T: as ngspice simulates it, or with the model
    card's tc1 and tc2 of the body, anchored to ngspice's value at 27 C."""
    t_c = T - KELVIN
    if not card:
        dt = t_c - 27
        return fit.r27_ohm * (1 + fit.a1_per_c * dt + fit.a2_per_c2 * dt ** 2)
    dt, d27 = t_c - fit.card_tnom_c, 27 - fit.card_tnom_c
    shape = 1 + fit.card_tc1 * dt + fit.card_tc2 * dt ** 2
    return fit.r27_ohm * shape / (1 + fit.card_tc1 * d27 + fit.card_tc2 * d27 ** 2)


@dataclass
class Core:
    """The core at one sizing: emitter ratio n, Q1 as m1 units, R1 as n_r1 units of the fit's
    resistor, and the unit currents at 27 C at which beta is read. `mirror` gives the current
    of M3 (leg "ptat") and of M4 (leg "ref") over M2's, each a polynomial in T - 300.15 K (lowest
    order first); leg "plain" is the branch current itself."""
    fit: Fit
    n: int
    m1: int
    n_r1: int
    card: bool = False
    mirror: tuple[tuple[float, ...], tuple[float, ...]] = IDEAL_MIRROR

    def __post_init__(self):
        f = self.fit
        vt = K_B * T / Q_E
        self.vt = vt
        self.r_unit = unit_resistance(f, self.card)
        # the branch current at 27 C sets Q1's unit current, at which eta_pair is read
        i27 = 1e-6
        for _ in range(4):
            e0, e1, e2 = pair_coefficients(f, i27 / self.m1)
            i27 = e0 * (K_B * T27 / Q_E) * math.log(self.n) / (self.n_r1 * f.r27_ohm)
        self.i27 = i27
        self.alpha3 = alpha_expr(f, i27)
        u = T27 / T - 1
        self.eta_pair = e0 + e1 * u + e2 * u ** 2
        self.dv = self.eta_pair * vt * sp.log(self.n)
        self.i_e = self.dv / (self.n_r1 * self.r_unit)
        ln_is = f.ln_b + (4 + f.m) * sp.log(T) - f.eg_ev / vt
        self.vbe3 = f.eta * vt * (sp.log(self.alpha3 * self.i_e) - ln_is)

        # each leg's V_BE at its current I r(T), and its resistor's voltage k times dv r(T)
        x = T - T27
        self.ratios = {"plain": sp.Integer(1)}
        for leg, coefficients in zip(LEGS[1:], self.mirror):
            self.ratios[leg] = sum(c * x ** j for j, c in enumerate(coefficients))
        parts = {}
        for leg, ratio in self.ratios.items():
            parts[f"vbe_{leg}"] = self.vbe3 + f.eta * vt * sp.log(ratio)
            parts[f"dv_{leg}"] = self.dv * ratio

        # sympy derivatives once; an output k times R1 is a sum of these
        self._f = {}
        for name, e in parts.items():
            d1 = sp.diff(e, T)
            d2 = sp.diff(d1, T)
            for order, expr in enumerate((e, d1, d2)):
                self._f[name, order] = sp.lambdify(T, expr, "numpy")
        self._f["i_e"] = sp.lambdify(T, self.i_e, "numpy")

    def output(self, k: float, leg: str = "ref"):
        """V_R(T) of a branch whose resistor is k times R1, as a sympy expression: VR_PTAT
        (leg "ptat", k = n_r2 / n_r1) and VREF (leg "ref", k = R2' to the tap over R1); Q3 and
        Q4 are single units."""
        ratio = self.ratios[leg]
        return self.vbe3 + self.fit.eta * self.vt * sp.log(ratio) + k * self.dv * ratio

    def _at(self, name: str, order: int, t_c):
        return self._f[name, order](np.asarray(t_c, dtype=float) + KELVIN)

    def functions(self, k: float, leg: str = "ref"):
        """V_R, dV_R/dT and d2V_R/dT2 of output(k, leg) as numpy functions of temperature in C."""
        vbe, dv = f"vbe_{leg}", f"dv_{leg}"
        return tuple(
            (lambda t_c, order=order: self._at(vbe, order, t_c) + k * self._at(dv, order, t_c))
            for order in range(3))

    def current(self, t_c) -> np.ndarray:
        return self._f["i_e"](np.asarray(t_c, dtype=float) + KELVIN)

    def parts_at(self, t_c: float, leg: str = "ref") -> tuple[float, float, float, float]:
        """V_BE, the PTAT voltage of one leg and their derivatives at one temperature: K for
        zero TC there is -dV_BE/dT over the PTAT voltage's derivative."""
        vbe, dv = f"vbe_{leg}", f"dv_{leg}"
        return (float(self._at(vbe, 0, t_c)), float(self._at(dv, 0, t_c)),
                float(self._at(vbe, 1, t_c)), float(self._at(dv, 1, t_c)))


def zero_tc(derivative, lo_c: float = RANGE_C[0], hi_c: float = RANGE_C[1],
            points: int = 331) -> float:
    """The one temperature in [lo, hi] C where the derivative is zero, by bracketing."""
    grid = np.linspace(lo_c, hi_c, points)
    values = np.asarray(derivative(grid), dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelError("zero TC: the derivative is not finite over the range")
    brackets = [k for k in range(points - 1)
                if values[k] == 0 or values[k] * values[k + 1] < 0]
    exact = [k for k in range(points) if values[k] == 0]
    if exact and not brackets:
        brackets = exact
    if not brackets:
        raise ModelError(f"zero TC: dV/dT has no zero in {lo_c:g}..{hi_c:g} C"
                         f" ({values[0]:.3g} to {values[-1]:.3g} V/K)")
    if len(brackets) > 1:
        where = ", ".join(f"{grid[k]:.1f}" for k in brackets[:4])
        raise ModelError(f"zero TC: dV/dT has {len(brackets)} zeros in {lo_c:g}..{hi_c:g} C,"
                         f" near {where} C")
    k = brackets[0]
    if values[k] == 0:
        return float(grid[k])
    return float(brentq(lambda t: float(derivative(t)), grid[k], grid[k + 1], xtol=1e-9))


def box_tc_ppm(values, lo_c: float = RANGE_C[0], hi_c: float = RANGE_C[1]) -> float:
    """(max - min) / (mean x span) x 1e6, the specification's box method."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ModelError("box TC: fewer than two finite values")
    return float((values.max() - values.min()) / (values.mean() * (hi_c - lo_c)) * 1e6)
