# ----------------------------------------------------------------------------------------------
# midvbe/fit.py: device fit of pnp_05v5 and res_xhigh_po
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import csv
import datetime
import json
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import card, ngspice

K_B = 1.380649e-23
Q_E = 1.602176634e-19
KELVIN = 273.15

# ---- sweep plan -------------------------------------------------------------------------------

FIT_TEMPS_C = tuple(float(t) for t in range(-40, 126, 5))
# one step beyond each end, so that every fitted point has a centred difference
SWEEP_TEMPS_C = (FIT_TEMPS_C[0] - 5.0, *FIT_TEMPS_C, FIT_TEMPS_C[-1] + 5.0)
SECTION = "tt"

RESIDUAL_LIMIT_MV = 1.0
DVDT_LIMIT_UV_PER_C = 10.0

PLAN_CURRENTS_UA = (0.5, 2.0, 8.0)
EMITTER_RATIO = 8
# Q1's unit current at 27 C for branch currents of 0.5 to 2 uA over m1 = 4
PAIR_LEVELS_UA = (0.125, 0.25, 0.5)


@dataclass(frozen=True)
class Device:
    name: str
    attempts: tuple[tuple[float, ...], ...]
    why: str

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__pnp_05v5_{self.name}"

    @property
    def currents_ua(self) -> tuple[float, ...]:
        return tuple(sorted({i for attempt in self.attempts for i in attempt}))


# The core's unit currents at the plan's 2 uA a branch: Q2's 32 units, Q1's 4, and Q3 and Q4.
CORE_CURRENTS_UA = (0.0625, 0.5, 2.0)

DEVICES = (
    Device("W3p40L3p40", (CORE_CURRENTS_UA, PLAN_CURRENTS_UA),
           "the unit currents of the core at 2 uA a branch (Q2's 32 units at 62.5 nA, Q1's 4 at"
           " 0.5 uA, Q3 and Q4 at 2 uA), so that the sizer reads V_BE and beta where the core"
           " works. A fit at the plan's 0.5, 2 and 8 uA (kept below as an attempt) reads V_BE"
           " 0.57 mV high at 62.5 nA and VBE1 - VBE2 0.9 % high, about 4.7 mV at VREF"),
    Device("W0p68L0p68", ((0.04, 0.16, 0.64), (0.1, 0.4, 1.6), PLAN_CURRENTS_UA),
           "the card's IKF (33 uA) and RE (219 ohm) put the knee about a decade lower than the"
           " large device's, so currents scaled by the ratio of IKF (0.04 to 0.64 uA) and a"
           " set between are tried beside the plan's; none meets both limits, and the set kept"
           " is the one whose worse figure is the least fraction of its limit"),
)

# the device of the core, swept as a pair as well
PAIR_DEVICE = "W3p40L3p40"

# The unit of midvbe_rarray; the sizer counts R1 and R2 in this unit.
RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po_1p41"
RESISTOR_W_UM = 1.41
RESISTOR_L_UM = 9.1
RESISTOR_I_UA = 2.0
RESISTOR_FOOT_V = 0.6

PNP_COLUMNS = ("temp_c", "set_ua", "vbe_v", "ic_a", "ib_a")
PAIR_COLUMNS = ("temp_c", "level_ua", "dvbe_v")
RES_COLUMNS = ("temp_c", "r_ohm")


class FitError(RuntimeError):
    """A sweep or fit that cannot give a figure: nothing is written."""


def thermal_voltage(t_k):
    return K_B * np.asarray(t_k, dtype=float) / Q_E


def current_key(i_ua: float) -> str:
    return f"ic_{i_ua:g}ua".replace(".", "p")


# ---- decks and sweep files ------------------------------------------------------------------


def pnp_deck(device: Device) -> str:
    """Each unit diode-connected to ground through 0 V sources in base and collector. The
    emitter gets the set current plus the base current, so the collector carries the set
    current exactly at every temperature."""
    lines = []
    for k, i_ua in enumerate(device.currents_ua):
        lines += [f"vc{k} c{k} 0 0", f"vb{k} b{k} 0 0",
                  f"be{k} 0 e{k} i = {i_ua:g}e-6 + i(vb{k})",
                  f"xq{k} c{k} b{k} e{k} {device.model}"]
    lines += [".options reltol=1e-6 vntol=1e-9 abstol=1e-15",
              f".dc temp {SWEEP_TEMPS_C[0]:g} {SWEEP_TEMPS_C[-1]:g} 5"]
    return "\n".join(lines)


def resistor_deck() -> str:
    return "\n".join([
        f"i1 0 top dc {RESISTOR_I_UA:g}e-6",
        f"vfoot foot 0 dc {RESISTOR_FOOT_V:g}",
        f"xr top foot 0 {RESISTOR_MODEL} l={RESISTOR_L_UM:g}",
        ".options reltol=1e-6 vntol=1e-9 abstol=1e-15",
        f".dc temp {FIT_TEMPS_C[0]:g} {FIT_TEMPS_C[-1]:g} 5",
    ])


def _write_csv(path: Path, columns: tuple[str, ...], rows) -> None:
    with path.open("w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(columns)
        writer.writerows([f"{v:.12g}" for v in row] for row in rows)


def sweep_pnp(device: Device, folder: Path) -> Path:
    result = ngspice.run(f"pnp_{device.name} vbe sweep", pnp_deck(device),
                         folder / f"pnp_{device.name}", SECTION)
    temps = result["temp-sweep"]
    rows = []
    for k, i_ua in enumerate(device.currents_ua):
        vbe = result[f"v(e{k})"] - result[f"v(b{k})"]
        for t, v, ic, ib in zip(temps, vbe, result[f"i(vc{k})"], result[f"i(vb{k})"]):
            rows.append((t, i_ua, v, ic, ib))
    path = folder / f"pnp_{device.name}.csv"
    _write_csv(path, PNP_COLUMNS, rows)
    return path


def sweep_resistor(folder: Path) -> Path:
    result = ngspice.run("res_xhigh_po r sweep", resistor_deck(), folder / "res_xhigh_po",
                         SECTION)
    r_ohm = (result["v(top)"] - result["v(foot)"]) / (RESISTOR_I_UA * 1e-6)
    path = folder / "res_xhigh_po.csv"
    _write_csv(path, RES_COLUMNS, zip(result["temp-sweep"], r_ohm))
    return path


def run_sweeps(folder: Path, devices=DEVICES) -> None:
    """Four ngspice runs on two workers, each in its own folder under `folder`."""
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(sweep_pnp, d, folder) for d in devices]
        jobs += [pool.submit(sweep_pair, d, folder) for d in devices if d.name == PAIR_DEVICE]
        jobs.append(pool.submit(sweep_resistor, folder))
        for job in jobs:
            job.result()


def _read_csv(path: Path, columns: tuple[str, ...]) -> list[tuple[float, ...]]:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FitError(f"{path}: no such sweep file") from None
    lines = text.splitlines()
    if not lines or tuple(c.strip() for c in lines[0].split(",")) != columns:
        raise FitError(f"{path}: line 1: expected the header {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split(",")
        try:
            if len(cells) != len(columns):
                raise ValueError
            row = tuple(float(c) for c in cells)
            if not all(math.isfinite(v) for v in row):
                raise ValueError
        except ValueError:
            raise FitError(f"{path}: line {number}: garbled: {line!r}") from None
        rows.append(row)
    return rows


def _on_grid(path: Path, temps, grid, what: str) -> np.ndarray:
    temps = np.asarray(temps)
    order = np.argsort(temps)
    if len(temps) != len(grid) or not np.allclose(temps[order], grid, atol=1e-6):
        missing = sorted(set(grid) - {round(t, 6) for t in temps})
        said = f"missing {missing[0]:g} C" if missing else "temperatures off the 5 C grid"
        raise FitError(f"{path}: {what}: {said}")
    return order


def _at_level(path: Path, rows, i_ua: float, grid, what: str) -> np.ndarray:
    """The rows of one current (column 1), in the order of the temperature grid."""
    mine = [r for r in rows if math.isclose(r[1], i_ua, rel_tol=1e-9)]
    order = _on_grid(path, [r[0] for r in mine], grid, what)
    return np.array(mine)[order]


def read_pnp_sweep(path: Path, currents_ua) -> dict[float, dict[str, np.ndarray]]:
    """Set current -> temp_c, vbe_v, ic_a, ib_a over SWEEP_TEMPS_C, from one sweep file."""
    rows = _read_csv(path, PNP_COLUMNS)
    out = {}
    for i_ua in currents_ua:
        data = _at_level(path, rows, i_ua, SWEEP_TEMPS_C, f"{i_ua:g} uA")
        out[i_ua] = {"temp_c": data[:, 0], "vbe_v": data[:, 2], "ic_a": data[:, 3],
                     "ib_a": data[:, 4]}
        if np.any(data[:, 3] <= 0) or np.any(data[:, 4] <= 0):
            raise FitError(f"{path}: {i_ua:g} uA: a collector or base current is not positive")
    return out


def read_resistor_sweep(path: Path) -> tuple[np.ndarray, np.ndarray]:
    rows = _read_csv(path, RES_COLUMNS)
    order = _on_grid(path, [r[0] for r in rows], FIT_TEMPS_C, "R(T)")
    data = np.array(rows)[order]
    if np.any(data[:, 1] <= 0):
        raise FitError(f"{path}: a resistance is not positive")
    return data[:, 0], data[:, 1]


# ---- the fit ----------------------------------------------------------------------------------


@dataclass
class PnpFit:
    eta: float
    m: float
    eg_ev: float
    ln_b: float

    @property
    def b(self) -> float:
        return math.exp(self.ln_b)

    def ln_is(self, t_k):
        t_k = np.asarray(t_k, dtype=float)
        return self.ln_b + (4 + self.m) * np.log(t_k) - self.eg_ev / thermal_voltage(t_k)

    def vbe(self, t_k, i_a):
        """V_BE = eta V_T ln(I/I_S), I_S = b T^(4+m) exp(-Eg/kT)."""
        return self.eta * thermal_voltage(t_k) * (np.log(i_a) - self.ln_is(t_k))

    def dvbe_dt(self, t_k, i_a):
        """eta k/q [ln(I/I_S) - (Eg/kT + 4 + m)], at constant I."""
        t_k = np.asarray(t_k, dtype=float)
        return self.eta * K_B / Q_E * (np.log(i_a) - self.ln_is(t_k)
                                       - (self.eg_ev / thermal_voltage(t_k) + 4 + self.m))


def fit_vbe(t_k, i_a, vbe_v) -> PnpFit:
    """Least squares of the lecture notes' V_BE over all points of one device.

    The form is linear in (eta, eta ln b, eta (4 + m), eta Eg), which gives the start; scipy then
    fits (eta, m, Eg, ln b) themselves. Raises FitError unless the solver converges and the data
    determine all four."""
    t_k, i_a, vbe_v = (np.asarray(x, dtype=float) for x in (t_k, i_a, vbe_v))
    if not (t_k.shape == i_a.shape == vbe_v.shape) or t_k.size < 5:
        raise FitError("fit: too few points, or arrays of unequal length")
    vt = thermal_voltage(t_k)
    design = np.column_stack([vt * np.log(i_a), vt, vt * np.log(t_k), np.ones_like(t_k)])
    scaled = design / np.linalg.norm(design, axis=0)
    if np.linalg.matrix_rank(scaled, tol=1e-9) < 4:
        raise FitError("fit did not converge: the sweep does not determine eta, m, Eg and b"
                       " (one current, or one temperature)")
    p, *_ = np.linalg.lstsq(design, vbe_v, rcond=None)
    start = np.array([p[0], -p[2] / p[0] - 4, p[3] / p[0], -p[1] / p[0]])

    def residual(x):
        return PnpFit(*x).vbe(t_k, i_a) - vbe_v

    result = least_squares(residual, start, method="lm", xtol=1e-15, ftol=1e-15, gtol=1e-15,
                           max_nfev=2000)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"fit did not converge: {result.message}")
    return PnpFit(*result.x)


def largest(values) -> int:
    """Index of the value of greatest magnitude; the first of equals."""
    values = np.abs(np.asarray(values, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError("no figure to pick the largest of")
    return int(np.argmax(values))


def within(figure: float, limit: float) -> bool:
    return figure <= limit


@dataclass
class Attempt:
    currents_ua: tuple[float, ...]
    fit: PnpFit
    temps_c: np.ndarray
    set_ua: np.ndarray
    residual_mv: np.ndarray
    dvdt_diff_uv_per_c: np.ndarray

    def at(self, index: int) -> str:
        return f"{self.temps_c[index]:g} C, {self.set_ua[index]:g} uA"

    @property
    def residual_rms_mv(self) -> float:
        return float(np.sqrt(np.mean(self.residual_mv ** 2)))

    @property
    def residual_max_mv(self) -> float:
        return float(abs(self.residual_mv[largest(self.residual_mv)]))

    @property
    def dvdt_max_uv_per_c(self) -> float:
        return float(abs(self.dvdt_diff_uv_per_c[largest(self.dvdt_diff_uv_per_c)]))

    @property
    def share(self) -> float:
        """The worse of the two figures as a fraction of its limit."""
        return max(self.residual_max_mv / RESIDUAL_LIMIT_MV,
                   self.dvdt_max_uv_per_c / DVDT_LIMIT_UV_PER_C)


def fit_attempt(sweep: dict[float, dict[str, np.ndarray]], currents_ua) -> Attempt:
    inner = np.flatnonzero([FIT_TEMPS_C[0] <= t <= FIT_TEMPS_C[-1] for t in SWEEP_TEMPS_C])
    t_c, set_ua, t_k, i_a, vbe, numeric = [], [], [], [], [], []
    for i_ua in currents_ua:
        data = sweep[i_ua]
        t_c.append(data["temp_c"][inner])
        set_ua.append(np.full(inner.size, i_ua))
        t_k.append(data["temp_c"][inner] + KELVIN)
        i_a.append(data["ic_a"][inner])
        vbe.append(data["vbe_v"][inner])
        # centred difference of the swept V_BE, from the neighbours 5 C either side
        steps = data["temp_c"][inner + 1] - data["temp_c"][inner - 1]
        numeric.append((data["vbe_v"][inner + 1] - data["vbe_v"][inner - 1]) / steps)
    t_c, set_ua, t_k, i_a, vbe, numeric = map(np.concatenate, (t_c, set_ua, t_k, i_a, vbe, numeric))
    fit = fit_vbe(t_k, i_a, vbe)
    return Attempt(
        currents_ua=tuple(currents_ua), fit=fit, temps_c=t_c, set_ua=set_ua,
        residual_mv=(fit.vbe(t_k, i_a) - vbe) * 1e3,
        dvdt_diff_uv_per_c=(fit.dvbe_dt(t_k, i_a) - numeric) * 1e6)


def keep(attempts: list[Attempt]) -> Attempt:
    """The first set of currents that meets both limits; if none does, the least share."""
    for attempt in attempts:
        if attempt.share <= 1.0:
            return attempt
    return min(attempts, key=lambda a: a.share)


def fit_resistor(temps_c, r_ohm) -> dict[str, float]:
    """R(T) = r27 (1 + a1 (T - 27) + a2 (T - 27)^2), least squares over the sweep."""
    dt = np.asarray(temps_c) - 27.0
    c2, c1, c0 = np.polyfit(dt, r_ohm, 2)
    model = c0 + c1 * dt + c2 * dt ** 2
    # ngspice applies tc1 and tc2 to the unit's heads only, so R(T) is exactly quadratic and the
    # residual is rounding; it is kept to 0.1 mohm so that a rerun reproduces it
    return {"r27_ohm": c0, "a1_per_c": c1 / c0, "a2_per_c2": c2 / c0,
            "residual_max_ohm": round(float(np.max(np.abs(model - r_ohm))), 4)}


def fit_beta(temps_c, beta) -> dict[str, float]:
    """ln beta = c0 + c1 x + c2 x^2 with x = ln(T / 300.15 K), least squares."""
    x = np.log((np.asarray(temps_c) + KELVIN) / (27 + KELVIN))
    c2, c1, c0 = np.polyfit(x, np.log(beta), 2)
    model = np.exp(c0 + c1 * x + c2 * x ** 2)
    return {"c0": c0, "c1": c1, "c2": c2,
            "residual_max_pct": float(np.max(np.abs(model / beta - 1)) * 100)}


def pair_deck(device: Device) -> str:
    """At each level, one unit at the level's emitter current and one at an n-th of it, both
    scaled with T / 300.15 K as the core's PTAT current is: the core forces equal emitter
    currents into Q1's m1 units and Q2's n m1, so VBE1 - VBE2 carries the ratio of the two
    units' alpha as well as n."""
    lines = []
    for k, i_ua in enumerate(PAIR_LEVELS_UA):
        for side, share in (("a", 1), ("b", EMITTER_RATIO)):
            lines += [f"b{side}{k} 0 {side}{k} i = {i_ua:g}e-6 / {share} * (temper + {KELVIN})"
                      f" / {27 + KELVIN}",
                      f"xq{side}{k} 0 0 {side}{k} {device.model}"]
    lines += [".options reltol=1e-6 vntol=1e-9 abstol=1e-15",
              f".dc temp {FIT_TEMPS_C[0]:g} {FIT_TEMPS_C[-1]:g} 5"]
    return "\n".join(lines)


def sweep_pair(device: Device, folder: Path) -> Path:
    result = ngspice.run(f"pair_{device.name} dvbe sweep", pair_deck(device),
                         folder / f"pair_{device.name}", SECTION)
    rows = []
    for k, i_ua in enumerate(PAIR_LEVELS_UA):
        dv = result[f"v(a{k})"] - result[f"v(b{k})"]
        rows += [(t, i_ua, v) for t, v in zip(result["temp-sweep"], dv)]
    path = folder / f"pair_{device.name}.csv"
    _write_csv(path, PAIR_COLUMNS, rows)
    return path


def read_pair_sweep(path: Path) -> dict[float, tuple[np.ndarray, np.ndarray]]:
    """Level -> (temp_c, VBE1 - VBE2) over FIT_TEMPS_C."""
    rows = _read_csv(path, PAIR_COLUMNS)
    out = {}
    for i_ua in PAIR_LEVELS_UA:
        data = _at_level(path, rows, i_ua, FIT_TEMPS_C, f"pair at {i_ua:g} uA")
        if np.any(data[:, 2] <= 0):
            raise FitError(f"{path}: pair at {i_ua:g} uA: VBE1 - VBE2 is not positive")
        out[i_ua] = (data[:, 0], data[:, 2])
    return out


def fit_pair(t_c, dv_v, ratio: int = EMITTER_RATIO) -> dict[str, float]:
    """eta_pair(T) = e0 + e1 u + e2 u^2 with u = 300.15 K / T - 1, of VBE1 - VBE2 = eta_pair
    V_T ln n, least squares over the sweep.

    The lecture's form holds one eta for V_BE. The card's reverse Early voltage and NF terms
    raise the slope of V_BE against ln I_C with T, and at equal emitter currents the two
    units' alpha differ, most at -40 C where the smaller unit's beta falls to 7.6. In 1/T
    the quadratic leaves about 1 uV; in T it leaves up to 12 uV."""
    t_c = np.asarray(t_c, dtype=float)
    u = (27 + KELVIN) / (t_c + KELVIN) - 1
    base = thermal_voltage(t_c + KELVIN) * math.log(ratio)
    eta = np.asarray(dv_v, dtype=float) / base
    e2, e1, e0 = np.polyfit(u, eta, 2)
    model = (e0 + e1 * u + e2 * u ** 2) * base
    return {"e0": float(e0), "e1": float(e1), "e2": float(e2),
            "residual_max_uv": float(np.max(np.abs(model - dv_v)) * 1e6)}


def card_alpha(t_c, tc1: float, tc2: float, tnom_c: float) -> float:
    """(dI/I)/(dT/T) of a PTAT current V_T ln n / R with the card's R(T)."""
    dt = t_c - tnom_c
    r = 1 + tc1 * dt + tc2 * dt ** 2
    return 1 - (t_c + KELVIN) * (tc1 + 2 * tc2 * dt) / r


# ---- the fit file -----------------------------------------------------------------------------

HEADER = "# generated by `python -m midvbe fit`: do not edit"


@dataclass
class Outcome:
    devices: dict[str, tuple[Device, Attempt, list[Attempt]]] = field(default_factory=dict)
    beta: dict[str, dict[float, np.ndarray]] = field(default_factory=dict)
    pair: dict[str, dict[float, dict[str, float]]] = field(default_factory=dict)
    resistor_t: np.ndarray | None = None
    resistor_r: np.ndarray | None = None

    def misses(self) -> list[tuple[str, float, str]]:
        """(pending key, figure, unit) of every limit the kept attempts miss."""
        out = []
        for name, (_, kept, _) in self.devices.items():
            if not within(kept.residual_max_mv, RESIDUAL_LIMIT_MV):
                out.append((f"midvbe:fit:{name}:residual", kept.residual_max_mv, "mV"))
            if not within(kept.dvdt_max_uv_per_c, DVDT_LIMIT_UV_PER_C):
                out.append((f"midvbe:fit:{name}:dvdt", kept.dvdt_max_uv_per_c, "uV/C"))
        return out


def fit_sweeps(folder: Path, devices=DEVICES) -> Outcome:
    outcome = Outcome()
    for device in devices:
        sweep = read_pnp_sweep(folder / f"pnp_{device.name}.csv", device.currents_ua)
        attempts = [fit_attempt(sweep, currents) for currents in device.attempts]
        kept = keep(attempts)
        outcome.devices[device.name] = (device, kept, attempts)
        inner = slice(1, -1)
        outcome.beta[device.name] = {
            i: sweep[i]["ic_a"][inner] / sweep[i]["ib_a"][inner] for i in kept.currents_ua}
        if device.name == PAIR_DEVICE:
            levels = read_pair_sweep(folder / f"pair_{device.name}.csv")
            outcome.pair[device.name] = {i: fit_pair(*levels[i]) for i in PAIR_LEVELS_UA}
    outcome.resistor_t, outcome.resistor_r = read_resistor_sweep(folder / "res_xhigh_po.csv")
    return outcome


def choose(outcome: Outcome) -> tuple[str, str]:
    """W3p40L3p40 unless W0p68L0p68 is better both for matching and for residuals."""
    large, small = "W3p40L3p40", "W0p68L0p68"
    if large not in outcome.devices or small not in outcome.devices:
        return next(iter(outcome.devices)), "the only device fitted"
    cards = {name: card.pnp(name) for name in (large, small)}
    fits = {name: outcome.devices[name][1] for name in (large, small)}
    matching = cards[small]["mm_is_sigma"] < cards[large]["mm_is_sigma"]
    residuals = (fits[small].residual_max_mv < fits[large].residual_max_mv
                 and fits[small].dvdt_max_uv_per_c < fits[large].dvdt_max_uv_per_c)
    if matching and residuals:
        return small, "W0p68L0p68 has the smaller IS mismatch and the smaller fit errors"
    return large, (
        f"the card's IS mismatch of one unit is {cards[large]['mm_is_sigma'] * 100:.3g} % for"
        f" W3p40L3p40 against {cards[small]['mm_is_sigma'] * 100:.3g} % for W0p68L0p68, and its"
        f" fit errors are {fits[large].residual_max_mv:.3g} mV and"
        f" {fits[large].dvdt_max_uv_per_c:.3g} uV/C against"
        f" {fits[small].residual_max_mv:.3g} mV and {fits[small].dvdt_max_uv_per_c:.3g} uV/C")


def toml_number(x: float) -> str:
    x = float(x)
    if not math.isfinite(x):
        raise FitError(f"a figure is not finite: {x}")
    text = f"{x:.7g}"
    return text if any(c in text for c in ".en") else text + ".0"


def _array(values) -> str:
    return "[" + ", ".join(toml_number(v) for v in values) + "]"


def toml_table(title: str, rows: list[tuple[str, str]], comment: str = "") -> list[str]:
    width = max(len(k) for k, _ in rows)
    out = [""] + ([f"# {comment}"] if comment else []) + [f"[{title}]"]
    return out + [f"{k:<{width}} = {v}" for k, v in rows]


def _text(value: str) -> str:
    return json.dumps(value)


def render(outcome: Outcome, run: dict[str, str]) -> str:
    device, reason = choose(outcome)
    lines = [HEADER, "# " + "-" * 94, "# design/fit.toml: the device fit that the sizer reads",
             "# " + "-" * 94]
    lines += toml_table("run", [
        ("command", _text("python -m midvbe fit")), ("ngspice", _text(run["ngspice"])),
        ("library", _text("$PDK_ROOT/" + ngspice.LIBRARY)), ("section", _text(SECTION)),
        ("date", _text(run["date"])), ("seed", str(ngspice.SEED)),
        ("temps_c", _array(FIT_TEMPS_C)),
        ("form", _text("V_BE = eta V_T ln(I_C/I_S), I_S = b T^(4+m) exp(-Eg/kT), T in K")),
    ])
    lines += toml_table("limits", [("residual_max_mv", toml_number(RESIDUAL_LIMIT_MV)),
                               ("dvdt_diff_max_uv_per_c", toml_number(DVDT_LIMIT_UV_PER_C))])
    lines += toml_table("choice", [("device", _text(device)), ("reason", _text(reason))],
                    "the device that the sizer uses")
    for name, (dev, kept, attempts) in outcome.devices.items():
        fit = kept.fit
        i_res = largest(kept.residual_mv)
        i_dvdt = largest(kept.dvdt_diff_uv_per_c)
        status = {
            "residual": "met" if within(kept.residual_max_mv, RESIDUAL_LIMIT_MV) else "missed",
            "dvdt": "met" if within(kept.dvdt_max_uv_per_c, DVDT_LIMIT_UV_PER_C) else "missed"}
        lines += toml_table(f"pnp.{name}", [
            ("model", _text(dev.model)),
            ("currents_ua", _array(kept.currents_ua)),
            ("currents_why", _text(dev.why)),
            ("eta", toml_number(fit.eta)), ("m", toml_number(fit.m)),
            ("eg_ev", toml_number(fit.eg_ev)),
            ("b", toml_number(fit.b)), ("ln_b", toml_number(fit.ln_b)),
            ("b_unit", _text("A / K^(4+m)")),
            ("solver", _text("scipy least_squares (lm), converged")),
            ("residual_rms_mv", toml_number(kept.residual_rms_mv)),
            ("residual_max_mv", toml_number(kept.residual_max_mv)),
            ("residual_max_at", _text(kept.at(i_res))),
            ("residual", _text(status["residual"])),
            ("dvdt_diff_max_uv_per_c", toml_number(kept.dvdt_max_uv_per_c)),
            ("dvdt_diff_max_at", _text(kept.at(i_dvdt))),
            ("dvdt", _text(status["dvdt"])),
        ])
        values = card.pnp(name)
        lines += toml_table(f"pnp.{name}.card", [(k, toml_number(v)) for k, v in values.items()],
                        "the kit's model card at tt, for comparison (mm_is_sigma: one unit)")
        if name in outcome.pair:
            pair = outcome.pair[name]
            lines += toml_table(f"pnp.{name}.pair", [
                ("levels_ua", _array(PAIR_LEVELS_UA)),
                *[(k, _array([pair[i][k] for i in PAIR_LEVELS_UA]))
                  for k in ("e0", "e1", "e2")],
                ("residual_max_uv", _array([round(pair[i]["residual_max_uv"], 4)
                                            for i in PAIR_LEVELS_UA])),
            ], "VBE1 - VBE2 = eta_pair V_T ln 8 at equal PTAT emitter currents into one unit and"
               " into an eighth of it (Q1's unit current at 27 C),"
               " eta_pair = e0 + e1 u + e2 u^2, u = 300.15 K / T - 1")
        betas = outcome.beta[name]
        lines += toml_table(f"pnp.{name}.beta", [
            (current_key(i), _array(b)) for i, b in betas.items()],
            "beta = I_C / I_B at temps_c, one list a collector current")
        for i, b in betas.items():
            coef = fit_beta(FIT_TEMPS_C, b)
            lines += toml_table(f"pnp.{name}.beta_fit.{current_key(i)}",
                            [(k, toml_number(v)) for k, v in coef.items()],
                            "ln beta = c0 + c1 x + c2 x^2, x = ln(T / 300.15 K)")
        for attempt in attempts:
            lines += ["", f"[[pnp.{name}.attempts]]"]
            lines += [f"currents_ua            = {_array(attempt.currents_ua)}",
                      f"eta                    = {toml_number(attempt.fit.eta)}",
                      f"residual_max_mv        = {toml_number(attempt.residual_max_mv)}",
                      f"dvdt_diff_max_uv_per_c = {toml_number(attempt.dvdt_max_uv_per_c)}"]
    rfit = fit_resistor(outcome.resistor_t, outcome.resistor_r)
    lines += toml_table("resistor", [
        ("model", _text(RESISTOR_MODEL)), ("w_um", toml_number(RESISTOR_W_UM)),
        ("l_um", toml_number(RESISTOR_L_UM)), ("current_ua", toml_number(RESISTOR_I_UA)),
        ("foot_v", toml_number(RESISTOR_FOOT_V)),
        ("r_ohm", _array(outcome.resistor_r)),
        *[(k, toml_number(v)) for k, v in rfit.items()],
    ], "one unit of midvbe_rarray as ngspice simulates it: r_ohm at temps_c, and"
       " R(T) = r27 (1 + a1 (T - 27) + a2 (T - 27)^2)")
    rcard = card.xhigh_po()
    lines += toml_table("resistor.card", [(k, toml_number(v)) for k, v in rcard.items()],
                    "the model card's coefficients of the body, which ngspice 45 does not apply")
    return "\n".join(lines) + "\n"


# ---- comparison and the pending list ----------------------------------------------------------


def _flatten(data, prefix="") -> dict[str, object]:
    out = {}
    if isinstance(data, dict):
        for k, v in data.items():
            out.update(_flatten(v, f"{prefix}.{k}" if prefix else k))
    elif isinstance(data, list) and data and isinstance(data[0], dict):
        for n, v in enumerate(data):
            out.update(_flatten(v, f"{prefix}[{n}]"))
    else:
        out[prefix] = data
    return out


def _same(a, b) -> bool:
    if isinstance(a, list) and isinstance(b, list):
        return len(a) == len(b) and all(_same(x, y) for x, y in zip(a, b))
    if isinstance(a, (int, float)) and isinstance(b, (int, float)) \
            and not isinstance(a, bool) and not isinstance(b, bool):
        return abs(a - b) <= 5e-6 * max(abs(a), abs(b)) or a == b
    return a == b


def differences(old: str, new: str) -> list[str]:
    """Keys whose values differ beyond 6 significant digits; [run] date is not compared."""
    try:
        a, b = _flatten(tomllib.loads(old)), _flatten(tomllib.loads(new))
    except tomllib.TOMLDecodeError as err:
        return [f"not TOML: {err}"]
    keys = sorted((set(a) | set(b)) - {"run.date"})
    return [k for k in keys if k not in a or k not in b or not _same(a[k], b[k])]


def pending_rows(path: Path) -> dict[str, str]:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FitError(f"{path}: no such file") from None
    rows = {}
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    return rows


def unlisted(misses, rows: dict[str, str]) -> list[str]:
    """Misses that signoff/pending does not list with their best figure ("best 21.9 uV/C")."""
    out = []
    for key, figure, unit in misses:
        best = f"best {figure:.3g} {unit}"
        if best not in rows.get(key, ""):
            out.append(f"{key} (a row naming {best!r})")
    return out


# ---- command ----------------------------------------------------------------------------------


def report(outcome: Outcome) -> None:
    for name, (_, kept, attempts) in outcome.devices.items():
        fit = kept.fit
        print(f"\n{name}: eta = {fit.eta:.6f}, m = {fit.m:.4f}, Eg = {fit.eg_ev:.5f} eV,"
              f" b = {fit.b:.5g} A/K^(4+m)")
        print(f"  residual (fit - ngspice) of every point, mV; collector currents in uA")
        print("  T (C)  " + "".join(f"{i:>10g}" for i in kept.currents_ua))
        n = len(FIT_TEMPS_C)
        for row, t in enumerate(FIT_TEMPS_C):
            cells = [kept.residual_mv[k * n + row] for k in range(len(kept.currents_ua))]
            print(f"  {t:6g} " + "".join(f"{c:10.4f}" for c in cells))
        print(f"  residual rms {kept.residual_rms_mv:.4f} mV, largest"
              f" {kept.residual_max_mv:.4f} mV at {kept.at(largest(kept.residual_mv))}")
        print(f"  dV_BE/dT closed form against centred difference: largest"
              f" {kept.dvdt_max_uv_per_c:.3f} uV/C at {kept.at(largest(kept.dvdt_diff_uv_per_c))}")
        for level, pair in outcome.pair.get(name, {}).items():
            print(f"  eta_pair at {level:g} uA: {pair['e0']:.6f}"
                  f" {pair['e1']:+.4g} u {pair['e2']:+.4g} u^2,"
                  f" largest residual {pair['residual_max_uv']:.3f} uV")
        if len(attempts) > 1:
            for a in attempts:
                print(f"  currents {a.currents_ua} uA: residual {a.residual_max_mv:.3f} mV,"
                      f" dV/dT {a.dvdt_max_uv_per_c:.2f} uV/C")
    rfit = fit_resistor(outcome.resistor_t, outcome.resistor_r)
    print(f"\n{RESISTOR_MODEL} l = {RESISTOR_L_UM:g} um: R(27 C) = {rfit['r27_ohm']:.2f} ohm,"
          f" a1 = {rfit['a1_per_c']:.4g} /C, a2 = {rfit['a2_per_c2']:.4g} /C2 (as ngspice"
          " simulates it)")


def main(root: Path, out: Path | None = None, check: bool = False, devices=DEVICES,
         work: Path | None = None, sweep: bool = True) -> int:
    """Sweeps into `work` (build/fit), fits, and writes design/fit.toml (or `out`) when its
    numbers differ from the committed file's; with `check`, only compares. Returns 1 when a
    sweep or fit fails (nothing written), when `check` finds a difference, or when a missed
    limit has no row in signoff/pending."""
    folder = work or root / "build/fit"
    committed = root / "design/fit.toml"
    try:
        if sweep:
            run_sweeps(folder, devices)
        outcome = fit_sweeps(folder, devices)
        text = render(outcome, {"ngspice": ngspice.version(),
                                "date": datetime.date.today().isoformat()})
        misses = outcome.misses()
        missing = unlisted(misses, pending_rows(root / "signoff/pending")) if misses else []
    except (FitError, ngspice.NgspiceError, card.CardError) as err:
        print(f"midvbe fit: {err}", file=sys.stderr)
        return 1
    report(outcome)

    old = committed.read_text() if committed.exists() else ""
    changed = differences(old, text) if old else ["(no committed fit)"]
    if check:
        if changed:
            print(f"midvbe fit: {committed} differs from this run in {', '.join(changed[:5])}",
                  file=sys.stderr)
            return 1
        print(f"\n{committed}: the run agrees to 6 significant digits")
    else:
        target = out or committed
        if out or changed:
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(text)
            print(f"\nwrote {target}")
        else:
            print(f"\n{committed}: unchanged (this run agrees to 6 significant digits)")

    for key, figure, unit in misses:
        print(f"missed: {key}: {figure:.3g} {unit}")
    if missing:
        print("midvbe fit: missed limits that signoff/pending does not list: "
              + "; ".join(missing), file=sys.stderr)
        return 1
    return 0
