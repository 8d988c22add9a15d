# ----------------------------------------------------------------------------------------------
# midvbe/sizer/trim.py: the trim string R2' and the trimmed TC's spread
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .. import model
from . import N_EMITTER, TEMPS_C, SizerError

N_TAP = 32
MC_DRAWS = 40
MC_SEED = 20261225
MIRROR_SLOPE = -1.19            # dI/I of threshold mismatch against T (strong inversion)

# Trim range: the spread that it must cover around each target, until the corners and the
# mismatch run measure it.
PLANNING_SPREAD_PCT = 1.0
PLANNING_SOURCE = (
    "planning figure: the res corners move the PNPs' IS by sw_rdp (+-16 %), about +-0.35 % of"
    " VREF at a fixed code, and 3 sigma of the op-amp offset and mirror terms of the error"
    " budget is about 0.35 %; rounded up to 1 %, until the trim step measures the spread")
RANGE_MARGIN_PCT = 0.25


def section_units(n_shunt: int) -> float:
    return N_TAP * n_shunt / (N_TAP + n_shunt)


def r2x_units(n_low: int, n_shunt: int, code: float) -> float:
    return n_low + section_units(n_shunt) * code / N_TAP


@dataclass
class Trim:
    n_low: int
    n_shunt: int
    low_v: float
    high_v: float
    need_low_v: float
    need_high_v: float
    lsb_pct: float

    @property
    def covers(self) -> bool:
        return self.low_v <= self.need_low_v and self.high_v >= self.need_high_v


def drawable(*counts: int) -> bool:
    """layout/rarray.tcl lays the groups in one mirror-symmetric row: one odd count at most."""
    return sum(count % 2 for count in counts) <= 1


def lay_out_trim(core: model.Core, k16: float, targets: list[float], n_r1: int,
                 n_r2: int | None = None, spread_pct: float = PLANNING_SPREAD_PCT,
                 margin_pct: float = RANGE_MARGIN_PCT, choices: int = 4) -> Trim:
    """R2' whose range covers every target with the spread and the margin on both sides: of the
    `choices` finest shunts that cover it, the one whose code 16 lies nearest k16. With n_r2, the
    array's groups must stay drawable. Raises SizerError if no shunt up to 64 units covers it."""
    vbe, dv, _, _ = core.parts_at(27.0)
    band = (spread_pct + margin_pct) / 100
    need_low, need_high = min(targets) * (1 - band), max(targets) * (1 + band)
    fixed = (n_r1, N_TAP) if n_r2 is None else (n_r1, n_r2, N_TAP)
    found = []
    for n_shunt in range(1, 65):
        wanted = k16 * n_r1 - section_units(n_shunt) / 2
        kept = []
        for n_low in sorted({math.floor(wanted), math.ceil(wanted)}, key=lambda n: abs(n - wanted)):
            if n_low < 1 or (n_r2 is not None and not drawable(*fixed, n_low, n_shunt)):
                continue
            low = vbe + r2x_units(n_low, n_shunt, 0) / n_r1 * dv
            high = vbe + r2x_units(n_low, n_shunt, N_TAP - 1) / n_r1 * dv
            step = section_units(n_shunt) / N_TAP / n_r1 * dv
            trim = Trim(n_low, n_shunt, low, high, need_low, need_high,
                        step / (vbe + k16 * dv) * 100)
            if trim.covers:
                kept.append(trim)
        if kept:
            found.append(kept[0])
            if len(found) == choices:
                break
    if not found:
        raise SizerError(f"no drawable R2' of up to 64 shunt units covers {need_low:.4f} to"
                         f" {need_high:.4f} V")
    return min(found, key=lambda tr: abs(r2x_units(tr.n_low, tr.n_shunt, 16) / n_r1 - k16))


# ---- predicted spread of the trimmed TC ----------------------------------------------------------


def nonptat_unit(t_c, xti: float, nf: float) -> np.ndarray:
    """V_BE change of one unit for mm_is = 1, less its PTAT line through 27 C:
    -NF (k/q) XTI T ln(T / 300.15 K)."""
    t = np.asarray(t_c) + model.KELVIN
    return -nf * model.K_B / model.Q_E * xti * t * np.log(t / model.T27)


def trimmed_tc(core: model.Core, n_r1: int, trim: Trim, target_v: float, m1: int,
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
    ks = r2x_units(trim.n_low, trim.n_shunt, np.arange(N_TAP)) / n_r1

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
