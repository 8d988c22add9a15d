# ----------------------------------------------------------------------------------------------
# midvbe/sizer/core.py: the PTAT core, R1 and R2, and the whole sizing
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import functools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import card, model
from . import N_EMITTER, TEMPS_C, Corner, SizerError, corners, resistor_scale
from . import loop as loop_part
from . import mirror as mirror_part
from . import trim as trim_part
from .trim import (N_TAP, Spread, Stack, Trim, drawable, lay_out_trim, load_spread, r1_stack,
                   stacks, worst_of_draws)

M1_CHOICES = (4, 8)             # Q1 units: at least 4 (design review, DR-15)
TC_LIMIT_PPM = 30.0             # tc_trimmed_mc, for the choice of m1
VOS_SYSTEMATIC_MV = 0.1         # held under this by the op-amp's design (architecture, 3)
I_RANGE_UA = (1.25, 3.0)        # branch currents the sizer takes, around the plan's 2 uA


@dataclass
class Design:
    fit: model.Fit
    m1: int
    r1: Stack
    n_r2: int
    trim: Trim
    i_ua: float
    k_star: float
    k16: float
    k_ptat: float
    t0_c: float
    t0_ptat_c: float
    vref_v: float
    vr_ptat_v: float
    target_v: float
    target_k: float
    target_tc_ppm: float
    untrimmed_tc_ppm: float
    silicon_t0_c: float
    silicon_target_v: float
    silicon_k: float
    iq_ua: dict[str, float]
    loop: loop_part.Loop | None
    worst_tc: dict[str, float] = field(default_factory=dict)
    core: model.Core | None = None
    mirror: tuple = model.IDEAL_MIRROR
    tried: dict[int, float] = field(default_factory=dict)
    spread: Spread | None = None
    untrimmed: dict[str, float] = field(default_factory=dict)

    @property
    def n_r1(self) -> float:
        """R1 in units."""
        return self.r1.value


def box_optimal(core: model.Core, k_lo: float, k_hi: float) -> tuple[float, float]:
    """The ratio K with the least box TC over -40..125 C, and that TC."""
    def tc(k):
        return model.box_tc_ppm(core.functions(k)[0](TEMPS_C))
    grid = np.linspace(k_lo, k_hi, 201)
    best = grid[int(np.argmin([tc(k) for k in grid]))]
    fine = np.linspace(best - (grid[1] - grid[0]), best + (grid[1] - grid[0]), 101)
    best = fine[int(np.argmin([tc(k) for k in fine]))]
    return float(best), tc(best)


@functools.lru_cache(maxsize=None)
def core_of(fit: model.Fit, m1: int, n_r1: float, card: bool = False,
            mirror=model.IDEAL_MIRROR) -> model.Core:
    """One model a sizing: sympy's derivatives and lambdify take most of a second."""
    return model.Core(fit, N_EMITTER, m1, n_r1, card, mirror)


def core_current(fit: model.Fit, n_r1: float, m1: int, corner: Corner) -> float:
    """The branch current at one corner, in uA: PTAT at the corner's temperature, through R1
    moved by the corner's res factor."""
    core = core_of(fit, m1, n_r1)
    scale = resistor_scale(corner.res, fit.unit_w_um, fit.unit_l_um)
    return float(core.current(corner.temp_c)) / scale * 1e6


def size(fit: model.Fit, root: Path, i_target_ua: float | None = None,
         work: Path | None = None, loop: bool = True) -> Design:
    """m1: the first choice whose worst of 40 trimmed TCs stays within tc_trimmed_mc in 90 % of
    sets of 40 (the row asks it of every sample of one set), else the one nearest to it."""
    corner_list = corners(root)
    spread = load_spread(root)
    designs = []
    for m1 in M1_CHOICES:
        designs.append(size_at(fit, m1, corner_list, i_target_ua, work, loop, spread))
        if designs[-1].worst_tc.get("all_p90", 0.0) <= TC_LIMIT_PPM:
            break
    chosen = min(designs, key=lambda d: (d.worst_tc.get("all_p90", 0.0) > TC_LIMIT_PPM,
                                         d.worst_tc.get("all_p90", 0.0)))
    chosen.tried = {d.m1: d.worst_tc.get("all_p90", math.nan) for d in designs}
    return chosen


def r1_units(fit: model.Fit, m1: int, i_target_ua: float | None) -> list[float]:
    """R1 in units of the fit's resistor: for a given current, the values within 6 % of it that
    stacks of whole units give, nearest first; else every whole count whose current lies in
    I_RANGE_UA."""
    lo, hi = I_RANGE_UA
    dv27 = core_of(fit, m1, 1).parts_at(27.0, "plain")[1]
    if i_target_ua is not None:
        if not lo <= i_target_ua <= hi:
            raise SizerError(f"a branch current of {i_target_ua:g} uA is outside the sizer's range"
                             f" of {lo:g} to {hi:g} uA")
        wanted = dv27 / (i_target_ua * 1e-6 * fit.r27_ohm)
        values = {s.value for s in stacks(least_units=trim_part.R1_LEAST_UNITS)}
        return sorted((v for v in values if abs(v / wanted - 1) <= 0.06),
                      key=lambda v: (abs(v - wanted), v))
    counts = [n for n in range(1, 65) if lo <= dv27 / (n * fit.r27_ohm) * 1e6 <= hi]
    if not counts:
        raise SizerError(f"no whole count of units puts the current in {lo:g}..{hi:g} uA")
    return [float(n) for n in counts]


@dataclass
class Strings:
    core: model.Core
    silicon: model.Core
    r1: Stack
    n_r2: int
    trim: Trim
    k_star: float
    k16: float
    target_k: float
    target_tc: float
    target_v: float
    silicon_k: float
    silicon_target: float
    t0_c: float
    t0_ptat_c: float


def strings(fit: model.Fit, m1: int, n_r1: float, mirror=model.IDEAL_MIRROR,
            spread: Spread = trim_part.PLANNING) -> Strings | None:
    """R2 and R2' in whole units for one R1, or None where they are not drawable."""
    core = core_of(fit, m1, n_r1, mirror=mirror)
    r1 = r1_stack(n_r1)
    _, _, dvbe, ddv = core.parts_at(27.0, "ptat")
    n_r2 = max(1, round(-dvbe / ddv * n_r1))
    if not drawable(r1.units, n_r2, N_TAP):
        return None
    _, _, dvbe, ddv = core.parts_at(27.0, "ref")
    k_star = -dvbe / ddv
    target_k, target_tc = box_optimal(core, k_star - 1.0, k_star + 1.0)
    target_v = float(core.functions(target_k)[0](27.0))
    silicon = core_of(fit, m1, n_r1, card=True, mirror=mirror)
    s_vbe, s_dv, s_dvbe, s_ddv = silicon.parts_at(27.0)
    silicon_k, _ = box_optimal(silicon, -s_dvbe / s_ddv - 1.5, -s_dvbe / s_ddv + 1.5)
    silicon_target = float(silicon.functions(silicon_k)[0](27.0))
    try:
        trim = lay_out_trim(core, k_star, [target_v, silicon_target], r1, n_r2, spread)
    except SizerError:
        return None
    k16 = trim.r2x_units(16) / n_r1
    return Strings(core, silicon, r1, n_r2, trim, k_star, k16, target_k, target_tc, target_v,
                   silicon_k, silicon_target, _zero_or_edge(core.functions(k16)[1]),
                   _zero_or_edge(core.functions(n_r2 / n_r1, "ptat")[1]))


def size_at(fit: model.Fit, m1: int, corner_list: list[Corner], i_target_ua: float | None,
            work: Path | None, loop: bool, spread: Spread = trim_part.PLANNING) -> Design:
    """The strings with an ideal mirror; with `loop`, the mirror legs and the op-amp for that
    current, then the strings again with the legs' M3 and M4 ratios in the model."""
    design = design_of(fit, m1, corner_list, i_target_ua, model.IDEAL_MIRROR, spread)
    if not loop:
        return design
    work = work or Path("build/size")
    i_a = design.i_ua * 1e-6
    legs = mirror_part.size_legs(work, i_a)
    # the diode's small-signal resistance, eta V_T / I, for Q1's group and for Q2's
    re_ohm = fit.eta * model.K_B * model.T27 / model.Q_E / i_a
    sized = loop_part.size_loop(work, legs, design.i_ua, design.n_r1 * fit.r27_ohm, re_ohm,
                                corner_list, (fit.device, m1), float(va_of(design, 27.0)))
    core = design.core
    k_top = design.trim.r2x_units(N_TAP) / design.n_r1
    drains = {"2": va_of(design, TEMPS_C),
              "3": core.functions(design.k_ptat, "ptat")[0](TEMPS_C),
              "4": core.functions(k_top)[0](TEMPS_C)}
    ratios = mirror_part.ratios(work, legs, core.current(TEMPS_C), drains)
    design = design_of(fit, m1, corner_list, i_target_ua, ratios, spread)
    design.loop = sized
    design.iq_ua = {c.name: loop_part.supply_current(core_current(fit, design.n_r1, m1, c),
                                                     sized.branches_by_corner[c.name],
                                                     sized.pullup_by_corner_ua[c.name])
                    for c in corner_list}
    design.worst_tc = predicted_spread(design)
    design.untrimmed = untrimmed_spread(design, corner_list)
    return design


def design_of(fit: model.Fit, m1: int, corner_list: list[Corner], i_target_ua: float | None,
              mirror, spread: Spread = trim_part.PLANNING) -> Design:
    # R1: of the counts near the current, the one that leaves VR_PTAT's zero TC nearest 27 C once
    # R2 is whole units (that branch has no trim), then VREF's at code 16; R2' must be drawable.
    # With a given current, the R1 nearest it that works.
    options = [strings(fit, m1, n, mirror, spread) for n in r1_units(fit, m1, i_target_ua)]
    options = [o for o in options if o is not None]
    if not options:
        raise SizerError("no R1 near the current gives R2 and R2' that the array's row can"
                         " centre and that cover the trim range")
    if i_target_ua is not None:
        options = options[:1]
    best = min(options, key=lambda o: (round(abs(o.t0_ptat_c - 27.0), 6),
                                       round(abs(o.t0_c - 27.0), 6), o.r1.value))
    core, silicon, r1, n_r2, trim = best.core, best.silicon, best.r1, best.n_r2, best.trim
    n_r1 = r1.value
    k_ptat, k16 = n_r2 / n_r1, best.k16
    v16, d16, _ = core.functions(k16)
    vp, dp, _ = core.functions(k_ptat, "ptat")
    return Design(
        fit=fit, m1=m1, r1=r1, n_r2=n_r2, trim=trim,
        i_ua=float(core.current(27.0)) * 1e6, k_star=best.k_star, k16=k16, k_ptat=k_ptat,
        t0_c=model.zero_tc(d16), t0_ptat_c=model.zero_tc(dp),
        vref_v=float(v16(27.0)), vr_ptat_v=float(vp(27.0)),
        target_v=best.target_v, target_k=best.target_k, target_tc_ppm=best.target_tc,
        untrimmed_tc_ppm=model.box_tc_ppm(v16(TEMPS_C)),
        silicon_t0_c=_zero_or_edge(silicon.functions(k16)[1]),
        silicon_target_v=best.silicon_target, silicon_k=best.silicon_k,
        iq_ua={c.name: 4 * core_current(fit, n_r1, m1, c) for c in corner_list},
        loop=None, core=core, mirror=mirror, spread=spread)


def va_of(design: Design, temps_c) -> np.ndarray:
    """va (= vb): Q1's m1 units at the branch current, one m1-th of Q3's current each."""
    vt = model.K_B * (np.asarray(temps_c) + model.KELVIN) / model.Q_E
    return (design.core._at("vbe_plain", 0, temps_c)
            - design.fit.eta * vt * math.log(design.m1))


def _zero_or_edge(derivative) -> float:
    """The zero-TC temperature, or the end of the range nearest it when the zero lies outside."""
    try:
        return model.zero_tc(derivative)
    except model.ModelError:
        lo, hi = derivative(model.RANGE_C[0]), derivative(model.RANGE_C[1])
        return model.RANGE_C[1] if lo > 0 and hi > 0 else model.RANGE_C[0]


def mismatch_coefficient(kind: str) -> float:
    """Threshold mismatch of one 5 V device, mV um: the card's sigma of delvto x sqrt(W L)."""
    return card.vth_mismatch_mv_um(f"sky130_fd_pr__{kind}_g5v0d10v5")


def predicted_spread(design: Design) -> dict[str, float]:
    pnp = card.pnp(design.fit.device)
    args = dict(core=design.core, n_r1=design.n_r1, trim=design.trim, target_v=design.target_v,
                m1=design.m1, sigma_is=pnp["mm_is_sigma"], xti=pnp["xti"], nf=pnp["nf"])
    loop = design.loop
    pnp_only = worst_of_draws(vos_mv=0.0, mirror_pct=0.0, quantise=False, **args)
    every = worst_of_draws(vos_mv=loop.vos_sigma_mv, mirror_pct=loop.legs.sigma_pct,
                           systematic_mv=VOS_SYSTEMATIC_MV, **args)
    return {"pnp_only": pnp_only[0], "pnp_only_p90": pnp_only[1],
            "all": every[0], "all_p90": every[1]}


def untrimmed_spread(design: Design, corner_list: list[Corner]) -> dict[str, float]:
    """VREF at 27 C and code 16 about tt, predicted in %: one sigma of each mismatch term, their
    root sum of squares, and the shift at each corner's res factor through the branch current.
    The PNPs' own process corners are not modelled."""
    fit, loop, core = design.fit, design.loop, design.core
    vbe, dv, _, _ = core.parts_at(27.0)
    vref = vbe + design.k16 * dv
    vt = fit.eta * model.K_B * model.T27 / model.Q_E
    sigma_is = card.pnp(fit.device)["mm_is_sigma"]
    unit = card.xhigh_po_mismatch_pct_um() / 100 / math.sqrt(fit.unit_w_um * fit.unit_l_um)
    mirror = loop.legs.sigma_pct / 100
    r1 = unit / math.sqrt(design.r1.units)
    r2x = unit / math.sqrt(design.trim.r2x_units(16))
    terms = {
        "amp_vos": design.k16 * loop.vos_sigma_mv * 1e-3,
        "pnp_q1_q2": design.k16 * vt * sigma_is * math.sqrt(1 / design.m1
                                                            + 1 / (N_EMITTER * design.m1)),
        "pnp_q4": vt * sigma_is,
        "mirror_m1": design.k16 * vt * mirror,
        "mirror_m4": design.k16 * dv * mirror + vt * mirror,
        "r1": design.k16 * dv * r1 + vt * r1,
        "r2x": design.k16 * dv * r2x,
    }
    out = {f"sigma_{name}_pct": value / vref * 100 for name, value in terms.items()}
    out["sigma_pct"] = math.sqrt(sum(v * v for v in out.values()))
    shifts = {c.name: -vt * math.log(resistor_scale(c.res, fit.unit_w_um, fit.unit_l_um))
              / vref * 100 for c in corner_list}
    out["corner_low_pct"] = min(shifts.values())
    out["corner_high_pct"] = max(shifts.values())
    out["low_pct"] = 3 * out["sigma_pct"] - out["corner_low_pct"]
    out["high_pct"] = 3 * out["sigma_pct"] + out["corner_high_pct"]
    return out
