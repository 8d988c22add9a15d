# ----------------------------------------------------------------------------------------------
# midvbe/sizer/files.py: design/sizing.toml, sizing.spice and predicted.csv
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import csv
import io
import json
import re
import tempfile
from pathlib import Path

from .. import render
from ..fit import toml_number as _n, toml_table as _table
from ..sizing import SizingError, load as load_sizing
from . import BANNER, HEADER, N_EMITTER, TEMPS_C, SizerError
from . import loop as lp
from . import mirror as mr
from .core import Design
from .trim import MC_DRAWS, MC_SEED, N_TAP, STEP_MAX_PCT


def sizing_toml(d: Design, run: dict[str, str]) -> str:
    lines = [HEADER, BANNER, "# design/sizing.toml: the core's sizing, written by the sizer",
             BANNER]
    lines += _table("run", [("command", json.dumps(run["command"])),
                            ("fit", json.dumps("design/fit.toml")),
                            ("device", json.dumps(d.fit.device)),
                            ("date", json.dumps(run["date"]))])
    lines += _table("bias", [("i_ua", _n(d.i_ua))], "branch current at 27 C, eta V_T ln(n) / R1")
    lines += _table("pnp", [("n", str(N_EMITTER)), ("m1", str(d.m1))])
    trim = d.trim
    lines += _table("rarray", [
        ("w_um", _n(d.fit.unit_w_um)), ("l_um", _n(d.fit.unit_l_um)),
        ("r1_series", str(d.r1.series)), ("r1_strings", str(d.r1.strings)),
        ("n_r2", str(d.n_r2)), ("n_r2x_low", str(trim.n_low)),
        ("fine_series", str(trim.fine.series)), ("fine_strings", str(trim.fine.strings)),
        ("n_tap", str(N_TAP)),
        ("shunt_series", str(trim.shunt.series)), ("shunt_strings", str(trim.shunt.strings))],
        "R1, the fine section and the shunt of R2': strings of *_series units, *_strings of them"
        " in parallel")
    if d.loop:
        lines += loop_tables(d.loop)
    spread = d.spread
    rows = [("spread_low_pct", _n(spread.low_pct)), ("spread_high_pct", _n(spread.high_pct)),
            ("margin_pct", _n(spread.margin_pct)), ("source", json.dumps(spread.source)),
            ("need_low_v", _n(trim.need_low_v)), ("need_high_v", _n(trim.need_high_v)),
            ("low_v", _n(trim.low_v)), ("high_v", _n(trim.high_v)),
            ("range_pct", _n((trim.high_v - trim.low_v) / d.vref_v * 100)),
            ("step_pct", _n(trim.lsb_pct)), ("step_max_pct", _n(STEP_MAX_PCT)),
            ("step_tc_ppm", _n(trim.step_tc_ppm))]
    rows += [(f"predicted_{name}", _n(value)) for name, value in d.untrimmed.items()]
    lines += _table("trim", rows,
                    "trim range: the spread of VREF at 27 C and code 16 about tt that the range"
                    " covers around each target, with the margin (spread_*: the figures used,"
                    " from source); the range's VREF at codes 0 and 31 against the need;"
                    " step_tc_ppm: the box TC that half a step costs; predicted_*: the sizer's own"
                    " spread, one sigma of each mismatch term and their sum, and the res"
                    " corners' shift through the branch current")
    rows = [
        ("t0_c", _n(d.t0_c)), ("vref_v", _n(d.vref_v)), ("t0_ptat_c", _n(d.t0_ptat_c)),
        ("vr_ptat_v", _n(d.vr_ptat_v)), ("k", _n(d.k16)), ("k_ptat", _n(d.k_ptat)),
        ("k_zero_tc", _n(d.k_star)), ("i_ua", _n(d.i_ua)),
        ("t0_shift_c", _n(d.t0_c - 27.0)), ("t0_ptat_shift_c", _n(d.t0_ptat_c - 27.0)),
        ("untrimmed_tc_ppm", _n(d.untrimmed_tc_ppm)),
        ("target_v", _n(d.target_v)), ("target_tc_ppm", _n(d.target_tc_ppm)),
        ("silicon_t0_c", _n(d.silicon_t0_c)), ("silicon_target_v", _n(d.silicon_target_v)),
    ]
    rows += [(f"iq_ua_{name}", _n(v)) for name, v in d.iq_ua.items()]
    worst, worst_ua = worst_supply(d.iq_ua)
    rows += [("iq_worst_corner", json.dumps(worst)), ("iq_worst_ua", _n(worst_ua))]
    rows += [(f"mirror_m{leg}_pct", _n((ratio[0] - 1) * 100)) for leg, ratio in zip("34", d.mirror)]
    lines += _table("predicted", rows,
                    "from the model at tt (t0: zero-TC temperature at code 16; k: R2' to TAP16 over"
                    " R1); silicon_*: a prediction for silicon with the card's resistor TC,"
                    " never a simulated figure; mirror_m3_pct, mirror_m4_pct: M3's and M4's"
                    " current against M2's at 27 C, which the model takes at each T")
    if d.loop:
        loop = d.loop
        legs = loop.legs
        lines += _table("budget", [
            ("vos_sigma_mv", _n(loop.vos_sigma_mv)),
            *[(f"vos_{name}_mv", _n(value)) for name, value in loop.terms_mv.items()],
            ("mirror_sigma_pct", _n(legs.sigma_pct)),
            ("mirror_device_pct", _n(legs.device_pct)),
            ("mirror_resistor_pct", _n(legs.resistor_pct)),
            ("mirror_gm_r", _n(legs.degeneration)),
            ("mirror_gm_per_a", _n(legs.gm_per_a)),
            ("worst_tc_ppm", _n(d.worst_tc["all"])),
            ("worst_tc_p90_ppm", _n(d.worst_tc["all_p90"])),
            ("worst_tc_pnp_only_ppm", _n(d.worst_tc["pnp_only"])),
            ("worst_tc_pnp_only_p90_ppm", _n(d.worst_tc["pnp_only_p90"])),
            ("m1_tried", "[" + ", ".join(str(m) for m in d.tried) + "]"),
            ("worst_tc_p90_tried_ppm", "[" + ", ".join(_n(v) for v in d.tried.values()) + "]"),
        ], f"error budget: one sigma; vos_*: the op-amp's offset terms referred to its input;"
           f" mirror_*: a leg against M2 and its two terms, gm R the degeneration; worst_tc: the"
           f" worst box TC of {MC_DRAWS} trimmed draws, median (p90: 90th percentile) over 200"
           f" sets from seed {MC_SEED}; pnp_only: IS and XTI mismatch alone, trimmed without"
           " steps; *_tried: p90 of each m1 the sizer tried")
        gates = loop.gate_um2
        lines += _table("loop", [
            ("bias_ua", _n(loop.branches.unit)), ("tail_ua", _n(loop.branches.tail)),
            ("sink_ua", _n(loop.branches.sink)), ("fold_ua", _n(loop.branches.fold)),
            ("ugf_khz", _n(loop.ugf_hz / 1e3)), ("phase_margin_deg", _n(loop.pm_deg)),
            ("pnp_q1_pf", _n(loop.pnp_pf[0])), ("pnp_q2_pf", _n(loop.pnp_pf[1])),
            ("pgate_pf", _n(loop.pgate_pf)), ("input_pf", _n(loop.input_pf)),
            ("slew_v_per_us", _n(loop.slew_v_per_us)),
            *[(f"gate_{cell.removeprefix('midvbe_')}_um2", _n(area))
              for cell, area in gates.items()],
            ("gate_um2", _n(sum(gates.values()))),
            ("resistor_um2", _n(loop.resistor_um2)), ("capacitor_um2", _n(0.0)),
            *[(f"bias_ua_{name}", _n(value.unit))
              for name, value in loop.branches_by_corner.items()],
            *[(f"{leg}_leg_ua", _n(value)) for leg, value in loop.branches.legs.items()],
            *[(f"pullup_ua_{name}", _n(value))
              for name, value in loop.pullup_by_corner_ua.items()],
        ], "the loop at tt by hand: bias_ua the bias cell's unit current, the op-amp's currents"
           " from it; the unity-gain frequency and phase margin of the loop broken at pgate, from"
           " the op-amp stage's and the legs' AC response, pgate's and the input's capacitance"
           " and the PNP groups' (pnp_*); slew of pgate on the sinks' current; gate area of the mirror, op-amp and"
           " start-up, res_xhigh_po body area of the mirror legs and RB, no capacitor;"
           " bias_ua_*, pullup_ua_*: a unit leg's and a start-up pull-up's current at each"
           " corner and 3.3 V; *_leg_ua: each leg on PB at tt, at its own width")
    return "\n".join(lines) + "\n"


def loop_tables(loop: lp.Loop) -> list[str]:
    legs = loop.legs
    lines = _table("mirror", [
        ("w_um", _n(legs.w_um)), ("l_um", _n(mr.L_UM)), ("n_series", str(mr.SERIES)),
        ("r_l_um", _n(mr.R_L_UM)), ("r_series", str(legs.r_series)),
        ("r_strings", str(legs.strings))],
        "mirror legs M1..M4 and the spare legs: n_series devices of W x L over r_strings strings"
        " of r_series res_xhigh_po units of r_l_um")
    series, sink_w, sink_l = lp.SINK
    lines += _table("amp", [
        ("pair_w_um", _n(lp.PAIR_FINGER[0])), ("pair_l_um", _n(lp.PAIR_FINGER[1])),
        ("pair_n", str(loop.pair_n)),
        ("sink_w_um", _n(sink_w)), ("sink_l_um", _n(sink_l)), ("sink_series", str(series)),
        ("sink_diode_w_um", _n(lp.SINK_DIODE_W_UM)),
        ("sink_replica_w_um", _n(lp.SINK_REPLICA_W_UM)),
        ("casc_w_um", _n(lp.CASC[0])), ("casc_l_um", _n(lp.CASC[1])),
        ("casc_diode_w_um", _n(lp.CASC_DIODE[1])), ("casc_diode_l_um", _n(lp.CASC_DIODE[2])),
        ("casc_diode_series", str(lp.CASC_DIODE[0])),
        ("top_w_um", _n(lp.TOP[1])), ("top_l_um", _n(lp.TOP[2])), ("top_series", str(lp.TOP[0])),
        ("clamp_w_um", _n(lp.CLAMP[0])), ("clamp_l_um", _n(lp.CLAMP[1])),
        ("bleed_w_um", _n(lp.BLEEDER[1])), ("bleed_l_um", _n(lp.BLEEDER[2])),
        ("bleed_series", str(lp.BLEEDER[0]))],
        "folded cascode: pair_n instances a side; sinks, their diode and replica sink_series of"
        " W x sink_l_um")
    lines += _table("amp_bias", [
        ("n_w_um", _n(lp.BIAS_N[0])), ("n_l_um", _n(lp.BIAS_N[1])),
        ("n_ratio", str(lp.BIAS_RATIO)), ("rb_units", str(lp.RB_UNITS)),
        ("rb_l_um", _n(lp.RB_L_UM)), ("p_w_um", _n(lp.BIAS_P[0])), ("p_l_um", _n(lp.BIAS_P[1])),
        ("start_w_um", _n(lp.START_W_UM)),
        ("tail_units", _n(lp.TAIL_UNITS)), ("sink_units", _n(lp.SINK_UNITS)),
        ("clamp_units", _n(lp.CLAMP_UNITS)), ("replica_units", _n(lp.REPLICA_UNITS)),
        ("casc_units", _n(lp.CASC_UNITS)), ("tail_replica_units", _n(lp.TAIL_REPLICA_UNITS)),
        ("bleed_units", _n(lp.BLEED_UNITS))],
        "the op-amp's bias cell; legs on PB in units of its current, each p_w_um x units wide")
    return lines


def sizing_spice(sizing_text: str) -> str:
    """The benches' parameters, from the sizing this run made, read back through its reader."""
    with tempfile.TemporaryDirectory() as scratch:
        path = Path(scratch) / "sizing.toml"
        path.write_text(sizing_text)
        try:
            s = load_sizing(path)
        except SizingError as err:
            raise SizerError(f"the sizing this run made does not read back: {err}") from None
    lines = [HEADER.replace("#", "*", 1), BANNER.replace("#", "*", 1),
             "* design/sizing.spice: the sizing's parameters for the benches",
             BANNER.replace("#", "*", 1), *render.sizing_spice(s)]
    return "\n".join(lines) + "\n"


def predicted_csv(d: Design) -> str:
    v16, d16, _ = d.core.functions(d.k16)
    vp, dp, _ = d.core.functions(d.k_ptat, "ptat")
    out = io.StringIO()
    out.write(HEADER + "\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["temp_c", "vref_v", "dvref_uv_per_c", "vr_ptat_v", "dvr_ptat_uv_per_c"])
    for t in TEMPS_C:
        writer.writerow([f"{t:g}", f"{float(v16(t)):.7f}", f"{float(d16(t)) * 1e6:.4f}",
                         f"{float(vp(t)):.7f}", f"{float(dp(t)) * 1e6:.4f}"])
    return out.getvalue()


def report(d: Design) -> None:
    print(f"m1 = {d.m1}, n = {N_EMITTER}, R1 = {d.n_r1} units, I = {d.i_ua:.4f} uA at 27 C")
    print(f"K for zero TC at 27 C = {d.k_star:.4f}; VR_PTAT: K = {d.k_ptat:.4f} ({d.n_r2} units),"
          f" T0 {d.t0_ptat_c:.2f} C, V_R {d.vr_ptat_v:.5f} V")
    print(f"R1 = {d.r1.strings} strings of {d.r1.series} units; R2' = {d.trim.n_low} units, a fine"
          f" section of {d.trim.fine.strings} strings of {d.trim.fine.series}, and 32 units shunted"
          f" by {d.trim.shunt.strings} strings of {d.trim.shunt.series}")
    print(f"VREF at code 16: K = {d.k16:.4f},"
          f" T0 {d.t0_c:.2f} C (rounding moves it {d.t0_c - 27:+.2f} C), {d.vref_v:.5f} V,"
          f" untrimmed {d.untrimmed_tc_ppm:.1f} ppm/C")
    print(f"mirror: M3 and M4 against M2 at 27 C, {(d.mirror[0][0] - 1) * 100:+.3f} % and"
          f" {(d.mirror[1][0] - 1) * 100:+.3f} % (from their drain voltages, in the model)")
    print(f"trim target {d.target_v:.5f} V (box optimum {d.target_tc_ppm:.2f} ppm/C); silicon"
          f" target {d.silicon_target_v:.5f} V, silicon T0 at code 16 {d.silicon_t0_c:.1f} C"
          " (a prediction with the card's resistor TC)")
    print(f"trim range {d.trim.low_v:.5f} to {d.trim.high_v:.5f} V, step {d.trim.lsb_pct:.4f} %"
          f" (half a step costs {d.trim.step_tc_ppm:.2f} ppm/C); needed {d.trim.need_low_v:.5f} to"
          f" {d.trim.need_high_v:.5f} V for a spread of -{d.spread.low_pct:.3f} to"
          f" +{d.spread.high_pct:.3f} % and {d.spread.margin_pct:g} % of margin")
    if d.untrimmed:
        u = d.untrimmed
        print(f"predicted spread at code 16: sigma {u['sigma_pct']:.3f} % of mismatch, res corners"
              f" {u['corner_low_pct']:+.3f} to {u['corner_high_pct']:+.3f} %")
    if d.trim.lsb_pct > STEP_MAX_PCT:
        print(f"the range needs a step of {d.trim.lsb_pct:.4f} %, over {STEP_MAX_PCT} %: half a"
              f" step costs {d.trim.step_tc_ppm:.2f} ppm/C of box TC")
    for name, v in d.iq_ua.items():
        print(f"supply current at {name} and 3.3 V: {v:.2f} uA (branches and op-amp)")
    worst, worst_ua = worst_supply(d.iq_ua)
    print(f"greatest supply current: {worst_ua:.2f} uA at {worst}")
    if d.loop:
        loop, legs = d.loop, d.loop.legs
        print(f"mirror legs: {mr.SERIES} x {legs.w_um:g}/{mr.L_UM:g} over {legs.strings} strings"
              f" of {legs.r_series} units (gm R {legs.degeneration:.2f}), sigma(dI/I)"
              f" {legs.sigma_pct:.3f} % (device {legs.device_pct:.3f}, resistor"
              f" {legs.resistor_pct:.3f})")
        branches = loop.branches
        print(f"op-amp: bias {branches.unit:.3f} uA a unit, tail {branches.tail:.3f} uA, sinks"
              f" {branches.sink:.3f} uA, folded branches {branches.fold:.3f} uA; input pair"
              f" {loop.pair_n} x {lp.PAIR_FINGER[0]:g}/{lp.PAIR_FINGER[1]:g} a side")
        print(f"offset sigma {loop.vos_sigma_mv:.4f} mV: "
              + ", ".join(f"{name} {value:.4f}" for name, value in loop.terms_mv.items()))
        print(f"loop at tt: {loop.ugf_hz / 1e3:.2f} kHz, {loop.pm_deg:.1f} degrees; pgate"
              f" {loop.pgate_pf:.1f} pF, slew {loop.slew_v_per_us * 1e3:.1f} mV/us")
        print("gate area: " + ", ".join(f"{cell} {area:.0f}" for cell, area in
                                         loop.gate_um2.items())
              + f" um2; resistor body {loop.resistor_um2:.0f} um2")
        tried = ", ".join(f"m1 = {m}: {v:.2f}" for m, v in d.tried.items())
        print(f"90th percentile of the worst trimmed TC, each m1 tried: {tried} ppm/C")
        print(f"worst trimmed TC of {MC_DRAWS} draws, median of 200 sets: {d.worst_tc['all']:.2f}"
              f" ppm/C (90th percentile {d.worst_tc['all_p90']:.2f}); PNP mismatch alone"
              f" {d.worst_tc['pnp_only']:.2f} ({d.worst_tc['pnp_only_p90']:.2f})")


def worst_supply(iq_ua: dict[str, float]) -> tuple[str, float]:
    """The corner of the greatest supply current; the first named of equals."""
    if not iq_ua:
        raise SizerError("no corner to take the supply current at")
    name = max(iq_ua, key=lambda corner: iq_ua[corner])
    return name, iq_ua[name]


def spice_numbers(text: str) -> list[object]:
    """The words of a parameter file, numbers rounded to 6 significant digits."""
    out = []
    for word in re.sub(r"[,{}(]", " ", text).split():
        try:
            out.append(float(f"{float(word):.6g}"))
        except ValueError:
            out.append(word)
    return out


def csv_differences(old: str, new: str) -> list[str]:
    a = [row for row in csv.reader(io.StringIO(old)) if row and not row[0].startswith("#")]
    b = [row for row in csv.reader(io.StringIO(new)) if row and not row[0].startswith("#")]
    if len(a) != len(b) or not a or a[0] != b[0]:
        return ["shape"]
    out = []
    for row_a, row_b in zip(a[1:], b[1:]):
        for x, y in zip(row_a, row_b):
            fx, fy = float(x), float(y)
            if abs(fx - fy) > 5e-6 * max(abs(fx), abs(fy)) + 1e-9:
                out.append(row_a[0])
                break
    return out
