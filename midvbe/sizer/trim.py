# ----------------------------------------------------------------------------------------------
# midvbe/sizer/trim.py: the trim string R2' and the trimmed TC's spread
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import model
from .. import spread as spread_file
from . import N_EMITTER, TEMPS_C, SizerError

N_TAP = 32
MC_DRAWS = 40
MC_SEED = 20261225
MIRROR_SLOPE = -1.19            # dI/I of threshold mismatch against T (strong inversion)
R1_LEAST_UNITS = 12             # R1's own mismatch halved against three units (DR-18)
STEP_MAX_PCT = 0.15             # trim step of VREF at code 16, at most (DR-17)
STRINGS_MAX = 4                 # parallel strings of R1 or of the shunt
STACK_UNITS_MAX = 64
FINE_STRINGS_MAX = 8            # the fine section: R2' placed to an eighth of a unit
FINE_UNITS_MAX = 24
T27_K = 300.15

# Trim range: the spread that it must cover around each target, until the corners and the
# mismatch run measure it (design/trim_spread.toml).
PLANNING_SPREAD_PCT = 1.0
PLANNING_SOURCE = (
    "planning figure: the res corners move the PNPs' IS by sw_rdp (+-16 %), about +-0.35 % of"
    " VREF at a fixed code, and 3 sigma of the op-amp offset and mirror terms of the error"
    " budget is about 0.35 %; rounded up to 1 %, until the trim step measures the spread")
RANGE_MARGIN_PCT = 0.25


@dataclass(frozen=True)
class Stack:
    """Strings of whole units in parallel, each string `series` units long."""
    series: int
    strings: int

    @property
    def units(self) -> int:
        return self.series * self.strings

    @property
    def value(self) -> float:
        return self.series / self.strings


def stacks(least_units: int = 1, least_strings: int = 1, most_strings: int = STRINGS_MAX,
           most_units: int = STACK_UNITS_MAX) -> list[Stack]:
    """Every stack of least_strings to most_strings strings and least_units to most_units
    units, by value, then by fewest units."""
    found = [Stack(series, strings)
             for strings in range(least_strings, most_strings + 1)
             for series in range(1, most_units // strings + 1)
             if series * strings >= least_units]
    return sorted(found, key=lambda s: (s.value, s.units))


def r1_stack(value: float) -> Stack:
    """R1 of a given value in units, from at least R1_LEAST_UNITS units: the fewest strings."""
    for strings in range(1, 2 * STRINGS_MAX + 1):
        series = value * strings
        if abs(series - round(series)) < 1e-9 and round(series) * strings >= R1_LEAST_UNITS:
            return Stack(round(series), strings)
    raise SizerError(f"no stack of whole units draws R1 of {value:g} units from at least"
                     f" {R1_LEAST_UNITS} units")


def section_units(shunt_units: float) -> float:
    return N_TAP * shunt_units / (N_TAP + shunt_units)


@dataclass(frozen=True)
class Spread:
    """The untrimmed VREF's spread about tt at a fixed code, in % (low: how far under, high:
    how far over), the margin added on both sides, and where the figures come from."""
    low_pct: float
    high_pct: float
    margin_pct: float
    source: str


PLANNING = Spread(PLANNING_SPREAD_PCT, PLANNING_SPREAD_PCT, RANGE_MARGIN_PCT, PLANNING_SOURCE)


def load_spread(root: Path) -> Spread:
    """The measured spread of design/trim_spread.toml, or the planning figure before the first
    measurement."""
    path = root / spread_file.FILE
    if not path.exists():
        return PLANNING
    try:
        data = spread_file.load(path)
    except spread_file.SpreadError as err:
        raise SizerError(str(err)) from None
    run, figures = data["run"], data["spread"]
    return Spread(figures["low_pct"], figures["high_pct"], RANGE_MARGIN_PCT,
                  f"measured: `{run['command']}` at commit {run['commit']}, corners at their own"
                  f" supply and {figures['samples']} mismatch samples at tt, three sigma"
                  f" ({spread_file.FILE})")


@dataclass
class Trim:
    n_low: int
    fine: Stack
    shunt: Stack
    low_v: float
    high_v: float
    need_low_v: float
    need_high_v: float
    lsb_pct: float

    @property
    def covers(self) -> bool:
        return self.low_v <= self.need_low_v and self.high_v >= self.need_high_v

    @property
    def section_units(self) -> float:
        return section_units(self.shunt.value)

    def r2x_units(self, code: float) -> float:
        """R2' in units from its foot to tap `code` (N_TAP: end to end)."""
        return self.n_low + self.fine.value + self.section_units * code / N_TAP

    @property
    def step_tc_ppm(self) -> float:
        """Box TC that half a step left at 27 C costs: a PTAT error of LSB/2 at 300.15 K."""
        return self.lsb_pct / 2 / 100 / T27_K * 1e6


def drawable(*counts: int) -> bool:
    """layout/rarray.tcl lays the groups in one mirror-symmetric row: one odd count at most."""
    return sum(count % 2 for count in counts) <= 1


def needed(targets: list[float], spread: Spread) -> tuple[float, float]:
    """VREF at 27 C that codes 0 and 31 of a typical part must reach, so that a part whose VREF
    lies spread.low_pct under or spread.high_pct over it can still reach every target."""
    low = min(targets) / (1 + spread.high_pct / 100) * (1 - spread.margin_pct / 100)
    high = max(targets) / (1 - spread.low_pct / 100) * (1 + spread.margin_pct / 100)
    return low, high


def lay_out_trim(core: model.Core, k16: float, targets: list[float], r1: Stack,
                 n_r2: int | None = None, spread: Spread = PLANNING) -> Trim:
    """R2' whose 31 steps cover every target with the spread and the margin on both sides: the
    finest shunt that covers it, then the low string and fine section that put code 16 nearest
    k16. With n_r2, the array's groups must stay drawable. The step may pass STEP_MAX_PCT only
    where no finer one covers the range; the design then reports its TC. Raises SizerError if
    no shunt of up to STACK_UNITS_MAX units covers it."""
    vbe, dv, _, _ = core.parts_at(27.0)
    need_low, need_high = needed(targets, spread)
    ratio = r1.value
    low_most = (need_low - vbe) / dv * ratio
    fixed = (r1.units, N_TAP) if n_r2 is None else (r1.units, n_r2, N_TAP)
    fines = stacks(least_strings=2, most_strings=FINE_STRINGS_MAX, most_units=FINE_UNITS_MAX)
    for shunt in stacks():
        section = section_units(shunt.value)
        low_least = (need_high - vbe) / dv * ratio - section * (N_TAP - 1) / N_TAP
        if low_least > low_most:
            continue
        wanted = min(max(k16 * ratio - section / 2, low_least), low_most)
        placed = []
        for fine in fines:
            for n_low in {math.floor(wanted - fine.value), math.ceil(wanted - fine.value)}:
                low = n_low + fine.value
                if n_low < 1 or not low_least <= low <= low_most:
                    continue
                if n_r2 is not None and not drawable(*fixed, n_low, fine.units, shunt.units):
                    continue
                placed.append((abs(low - wanted), fine.units, n_low, fine))
        if not placed:
            continue
        _, _, n_low, fine = min(placed, key=lambda p: p[:3])
        step = section / N_TAP / ratio * dv
        trim = Trim(n_low, fine, shunt, 0.0, 0.0, need_low, need_high,
                    step / (vbe + k16 * dv) * 100)
        trim.low_v = vbe + trim.r2x_units(0) / ratio * dv
        trim.high_v = vbe + trim.r2x_units(N_TAP - 1) / ratio * dv
        return trim
    raise SizerError(f"no drawable R2' with a shunt of up to {STACK_UNITS_MAX} units covers"
                     f" {need_low:.4f} to {need_high:.4f} V")


# ---- predicted spread of the trimmed TC ----------------------------------------------------------


def nonptat_unit(t_c, xti: float, nf: float) -> np.ndarray:
    """V_BE change of one unit for mm_is = 1, less its PTAT line through 27 C:
    -NF (k/q) XTI T ln(T / 300.15 K)."""
    t = np.asarray(t_c) + model.KELVIN
    return -nf * model.K_B / model.Q_E * xti * t * np.log(t / model.T27)


def trimmed_tc(core: model.Core, n_r1: float, trim: Trim, target_v: float, m1: int,
               sigma_is: float, xti: float, nf: float, vos_mv: float, mirror_pct: float,
               quantise: bool = True, draws: int = MC_DRAWS, seed: int = MC_SEED,
               systematic_mv: float = 0.0) -> np.ndarray:
    """Box TC after trim of `draws` mismatch draws, each trimmed at 27 C to the code nearest the
    target (or exactly, with quantise off). Terms: the PNPs' IS and XTI mismatch (one draw a unit,
    Q1 and Q2 as group means, Q4 alone), the op-amp's offset (constant), and the mirror's dI/I of
    M1 and M4 against M2, falling as T^-1.19."""
    rng = np.random.default_rng(seed)
    t = TEMPS_C
    i27 = int(np.flatnonzero(np.isclose(t, 25.0))[0])
    vbe = core._at("vbe_ref", 0, t)
    dv = core._at("dv_ref", 0, t)
    vt = model.K_B * (t + model.KELVIN) / model.Q_E
    shape = nonptat_unit(t, xti, nf)
    mirror = ((t + model.KELVIN) / model.T27) ** MIRROR_SLOPE
    ks = trim.r2x_units(np.arange(N_TAP)) / n_r1

    q1 = rng.normal(0, sigma_is, (draws, m1)).mean(axis=1)[:, None]
    q2 = rng.normal(0, sigma_is, (draws, N_EMITTER * m1)).mean(axis=1)[:, None]
    q4 = rng.normal(0, sigma_is, (draws, 1))
    vos = (rng.normal(0, vos_mv, (draws, 1)) + systematic_mv) * 1e-3
    e1 = rng.normal(0, mirror_pct / 100, (draws, 1))
    e4 = rng.normal(0, mirror_pct / 100, (draws, 1))
    ptat = (dv + (q2 - q1) * shape + vos + vt * e1 * mirror) * (1 + e4 * mirror)
    v4 = vbe + q4 * shape

    # VREF at 27 C by linear interpolation between 25 and 30 C, for every code
    w = (27.0 - t[i27]) / (t[i27 + 1] - t[i27])
    v4_27 = v4[:, i27] * (1 - w) + v4[:, i27 + 1] * w
    p_27 = ptat[:, i27] * (1 - w) + ptat[:, i27 + 1] * w
    if quantise:
        at27 = v4_27[:, None] + ks[None, :] * p_27[:, None]
        k = ks[np.argmin(np.abs(at27 - target_v), axis=1)][:, None]
    else:
        k = ((target_v - v4_27) / p_27)[:, None]
    vref = v4 + k * ptat
    return (vref.max(axis=1) - vref.min(axis=1)) / (vref.mean(axis=1) * 165.0) * 1e6


def worst_of_draws(repeats: int = 200, **args) -> tuple[float, float]:
    """Median and 90th percentile, over `repeats` sets of draws, of the worst TC of a set."""
    worst = [trimmed_tc(seed=MC_SEED + r, **args).max() for r in range(repeats)]
    return float(np.median(worst)), float(np.percentile(worst, 90))
