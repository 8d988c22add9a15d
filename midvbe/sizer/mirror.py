# ----------------------------------------------------------------------------------------------
# midvbe/sizer/mirror.py: degenerated mirror legs M1..M4
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import card, ngspice
from . import HEADROOM_TEMPS_C, TEMPS_C, SizerError

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RES = "sky130_fd_pr__res_xhigh_po_1p41"
RES_W_UM = 1.41

# choices of the loop study: a two-device stack over 160 um of res_xhigh_po 1.41 um wide
MIRROR_TARGET_PCT = 0.12        # mirror dI/I of a leg against M2, one sigma
L_UM = 20.0
SERIES = 2
WIDTHS_UM = (40.0, 50.0, 60.0, 80.0)
# Units of 80 um: the study's 20 um units gave 128 a leg at four strings, and the ops of the
# block then needed gmin stepping past a singular matrix.
R_L_UM = 80.0
R_UNITS = 2                     # the degeneration in units: strings of 2 k units, k in parallel
STRINGS = (2, 3, 4, 5, 6)
PGATE_GATE_MAX_UM2 = 2400.0     # a leg's gate area: pgate's charge at start-up
LEG_RATIO_MAX = 0.05            # a leg further than this from M2 means a broken run


@dataclass
class Legs:
    w_um: float
    strings: int
    sigma_pct: float
    device_pct: float
    resistor_pct: float
    gm_per_a: float             # the stack alone
    degeneration: float         # gm R
    gate_um2: float             # a leg
    resistor_um2: float         # a leg
    cgg_f: float                # a leg's gate, sum of the stack's Cgg
    gate_f: float               # a leg's gate as pgate sees it, the source following
    spare_gate_f: float         # a spare leg's, its drain on VDD
    response: tuple = ()        # frequencies and the drain's AC current for 1 V on the gate
    gate_v: float = 0.0         # pgate at the branch current from 3.3 V

    def gm_at(self, freq_hz: float) -> complex:
        """The leg's transconductance at freq_hz, positive at DC."""
        return at_frequency(*self.response, freq_hz)

    @property
    def r_series(self) -> int:
        return R_UNITS * self.strings


def leg(tag: str, w_um: float, top: str, drain: str, gate: str, units: int = 0) -> list[str]:
    """One leg from `top`: `units` resistor units in series, then the stack, body on its source."""
    lines, node = [], top
    for j in range(units):
        lines.append(f"xr{tag}_{j} {node} r{tag}_{j + 1} {top} {RES} l={R_L_UM:g} mult=1")
        node = f"r{tag}_{j + 1}"
    source = node
    nodes = [source] + [f"n{tag}_{j}" for j in range(1, SERIES)] + [drain]
    for j in range(SERIES):
        lines.append(f"xm{tag}_{j} {nodes[j + 1]} {gate} {nodes[j]} {source} {PFET}"
                     f" w={w_um:g} l={L_UM:g}")
    return lines


def deck(i_a: float) -> tuple[str, list[str]]:
    """Each width as a diode at the branch current and 1 % more, alone and over R_UNITS."""
    lines, saved = ["vdd vdd 0 3.3"], []
    for w in WIDTHS_UM:
        for units, kind in ((0, "s"), (R_UNITS, "d")):
            for step, scale in (("a", 1.0), ("b", 1.01)):
                tag = f"{kind}{w:g}{step}"
                lines += leg(tag, w, "vdd", f"g{tag}", f"g{tag}", units)
                lines.append(f"i{tag} g{tag} 0 dc {i_a * scale:.9g}")
                saved.append(f"v(g{tag})")
        saved.append(f"@m.xms{w:g}a_0.m{PFET}[cgg]")
        saved.append(f"@m.xms{w:g}a_1.m{PFET}[cgg]")
    lines.append(f".save {' '.join(saved)}")
    lines.append(".op")
    return "\n".join(lines), saved


AC_SWEEP = ".ac dec 20 10 100meg"


def gate_deck(gates: dict[float, float]) -> str:
    """Each width's degenerated leg with its gate at the branch current's voltage and its drain
    at 1 V, and a spare leg with its drain on VDD: the gates' AC current and the leg's drain
    current over frequency."""
    lines = ["vdd vdd 0 3.3"]
    for w, v_gate in gates.items():
        lines.append(f"vd{w:g} d{w:g} 0 1.0")
        for tag, drain in (("c", f"d{w:g}"), ("x", "vdd")):
            lines.append(f"vg{tag}{w:g} g{tag}{w:g} 0 dc {v_gate:.9g} ac 1")
            lines += leg(f"{tag}{w:g}", w, "vdd", drain, f"g{tag}{w:g}", R_UNITS)
    saved = [f"i(vg{tag}{w:g})" for w in gates for tag in "cx"] + [f"i(vd{w:g})" for w in gates]
    lines.append(".save " + " ".join(saved))
    lines.append(AC_SWEEP)
    return "\n".join(lines)


def at_frequency(freqs, values, freq_hz):
    """A complex response at freq_hz, interpolated on log frequency."""
    x = np.log(np.real(np.asarray(freqs)))
    values = np.asarray(values, dtype=complex)
    at = math.log(freq_hz)
    return complex(np.interp(at, x, values.real), np.interp(at, x, values.imag))


def gm_over_i(v_gate: float, v_gate_more: float, kind: str, tag: str) -> float:
    """gm/I of a diode-connected device from its gate at I and at 1.01 I: the gate moves down
    for a pfet (source at VDD) and up for an nfet; a gate that does not move that way fails."""
    dv = (v_gate - v_gate_more) if kind == "p" else (v_gate_more - v_gate)
    if not dv > 0:
        raise SizerError(f"mos gm sweep: {tag} did not move with its current")
    # 1 % more current, taken at the mean of the two: dI/I = 0.01/1.005
    return 0.01 / 1.005 / dv


def matching(gm_per_a: float, degeneration: float, gate_um2: float, units: int,
             a_vt_mv_um: float, r_pct_um: float) -> tuple[float, float]:
    """sigma(dI/I) of a leg against M2, in %: the stack's threshold term through
    gm / (1 + gm R), and the resistor body's through gm R / (1 + gm R)."""
    sigma_vt = a_vt_mv_um * 1e-3 / math.sqrt(gate_um2)
    device = math.sqrt(2) * gm_per_a / (1 + degeneration) * sigma_vt * 100
    unit = r_pct_um / math.sqrt(RES_W_UM * R_L_UM)
    resistor = math.sqrt(2) * unit / math.sqrt(units) * degeneration / (1 + degeneration)
    return device, resistor


def size_legs(folder: Path, i_a: float) -> Legs:
    """Of the widths and strings that meet MIRROR_TARGET_PCT, the least gate on pgate, then the
    least resistor."""
    text, _ = deck(i_a)
    run = ngspice.run("mirror legs sweep", text, folder / "legs")
    a_p = card.vth_mismatch_mv_um(PFET)
    r_pct = card.xhigh_po_mismatch_pct_um()
    ac = ngspice.run("mirror gates", gate_deck({w: float(run[f"v(gd{w:g}a)"][0])
                                                for w in WIDTHS_UM}), folder / "gates")
    options = []
    for w in WIDTHS_UM:
        gm_alone = gm_over_i(run[f"v(gs{w:g}a)"][0], run[f"v(gs{w:g}b)"][0], "p", f"s{w:g}")
        gm_leg = gm_over_i(run[f"v(gd{w:g}a)"][0], run[f"v(gd{w:g}b)"][0], "p", f"d{w:g}")
        degeneration = gm_alone / gm_leg - 1
        if not degeneration > 0:
            raise SizerError(f"mirror legs sweep: width {w:g} um gains nothing from its resistor")
        cgg = sum(abs(run[f"@m.xms{w:g}a_{j}.m{PFET}[cgg]"][0]) for j in range(SERIES))
        freqs = ac["frequency"]
        gate_f, spare_f = (abs(at_frequency(freqs, ac[f"i(vg{tag}{w:g})"], 1e3).imag)
                           / (2 * math.pi * 1e3) for tag in "cx")
        # the leg's transconductance over frequency, positive at DC: its gate rises, it falls
        response = (np.real(freqs), -np.asarray(ac[f"i(vd{w:g})"]))
        gate = SERIES * w * L_UM
        if gate > PGATE_GATE_MAX_UM2:
            continue
        for strings in STRINGS:
            units = R_UNITS * strings * strings
            device, resistor = matching(gm_alone, degeneration, gate, units, a_p, r_pct)
            options.append(Legs(w, strings, math.hypot(device, resistor), device, resistor,
                                gm_alone, degeneration, gate, units * RES_W_UM * R_L_UM, cgg,
                                gate_f, spare_f, response, float(run[f"v(gd{w:g}a)"][0])))
    meeting = [o for o in options if o.sigma_pct <= MIRROR_TARGET_PCT]
    if not meeting:
        best = min(options, key=lambda o: o.sigma_pct)
        raise SizerError(f"no mirror leg meets {MIRROR_TARGET_PCT} % of dI/I; best"
                         f" {best.sigma_pct:.3f} % at {best.w_um:g} um and {best.strings} strings")
    return min(meeting, key=lambda o: (o.gate_um2, o.resistor_um2))


# ---- M3 and M4 against M2 at their drain voltages ------------------------------------------------


def _poly(values, temps_c=TEMPS_C) -> tuple[float, float, float]:
    """A quadratic in T - 27 C through a curve given over the sweep, lowest order first."""
    c2, c1, c0 = np.polyfit(np.asarray(temps_c) - 27.0, np.asarray(values, dtype=float), 2)
    return float(c0), float(c1), float(c2)


def _expression(coefficients) -> str:
    c0, c1, c2 = coefficients
    return f"{c0:.9g} + {c1:.9g} * (temper - 27) + {c2:.9g} * (temper - 27) ^ 2"


def ratio_deck(legs: Legs, current, drains: dict[str, tuple]) -> str:
    """The chosen leg as a diode at the branch current I(T), and one leg for each named drain
    voltage V(T) on the diode's gate, each through an ammeter."""
    lines = ["vdd vdd 0 3.3", f"bi g 0 i = {_expression(current)}"]
    # one string of the same resistance stands for the strings in parallel: only the mean counts
    lines += leg("d", legs.w_um, "vdd", "g", "g", R_UNITS)
    for name, volts in drains.items():
        lines += leg(name, legs.w_um, "vdd", f"x{name}", "g", R_UNITS)
        lines.append(f"vm{name} x{name} d{name} 0")
        lines.append(f"b{name} d{name} 0 v = {_expression(volts)}")
    lines.append(".save " + " ".join(f"i(vm{name})" for name in drains))
    lines.append(".dc temp -40 125 1")
    return "\n".join(lines)


def leg_ratio(i_leg, i_m2, leg_name: str) -> np.ndarray:
    """A leg's current over M2's; a ratio more than 5 % from 1 fails."""
    ratio = np.asarray(i_leg, dtype=float) / np.asarray(i_m2, dtype=float)
    if not np.all(np.abs(ratio - 1) <= LEG_RATIO_MAX):
        raise SizerError(f"mirror legs: M{leg_name} over M2 reads {ratio}, not within 5 % of 1")
    return ratio


def ratios(folder: Path, legs: Legs, current, drains: dict[str, np.ndarray]):
    """M3's and M4's current over M2's against T: drains maps "2", "3" and "4" to their drain
    voltage over TEMPS_C."""
    text = ratio_deck(legs, _poly(current), {name: _poly(v) for name, v in drains.items()})
    run = ngspice.run("mirror legs", text, folder / "mirror")
    temps = run["temp-sweep"]
    at = [int(np.argmin(np.abs(temps - t))) for t in HEADROOM_TEMPS_C]
    return tuple(_poly(leg_ratio(run[f"i(vm{name})"][at], run["i(vm2)"][at], name),
                       HEADROOM_TEMPS_C) for name in ("3", "4"))
