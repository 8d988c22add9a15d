# ----------------------------------------------------------------------------------------------
# midvbe/sizer/loop.py: folded-cascode op-amp, its bias and the loop
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import cmath
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import card, ngspice
from . import Corner, SizerError, resistor_scale
from .mirror import AC_SWEEP, Legs, at_frequency, gm_over_i

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
RES = "sky130_fd_pr__res_xhigh_po_1p41"
RES_W_UM = 1.41

# ---- choices of the loop study (the report "The loop for a 50 us start-up", section 1) ---------

# bias cell in weak inversion: MNA, MNBB (ratio K) over RB; MPA, MPB; MNSU of its start-up
BIAS_N = (20.0, 4.0)
BIAS_RATIO = 8
RB_UNITS, RB_L_UM = 15, 9.1
BIAS_P = (4.0, 20.0)
START_W_UM = 80.0

# legs on PB, in units of the bias cell's current
TAIL_UNITS = 5.0
SINK_UNITS = 1.1                # into the sinks' diode MNB
CLAMP_UNITS = 4.0               # NB's clamp, off once NB is up
REPLICA_UNITS = 0.2             # the clamp's replica MNBR
CASC_UNITS = 0.4                # the cascodes' diode MNC
TAIL_REPLICA_UNITS = 0.15       # the tail clamp's replica MPR
BLEED_UNITS = 0.125             # the bleeders' diode MNBL

PAIR_FINGER = (100.0, 20.0)
# At most 9 fingers a side: the tail's charge at start-up. A probe with 12 took the tail to 95 %
# in 31 us at ss_cold_2v4, against 23 us with 9.
PAIR_FINGERS = tuple(range(6, 10))
SINK = (6, 60.0, 20.0)          # series, W, L; the diode and the replica share series and L
SINK_DIODE_W_UM = 20.0
SINK_REPLICA_W_UM = 4.0
CASC = (20.0, 2.0)
CASC_DIODE = (6, 4.0, 20.0)
TOP = (5, 14.8, 20.0)
CLAMP = (60.0, 20.0)
# NB's clamp switch MNX and its replica MNXR, wide and short: their gate dr sits a VGS above NB,
# and at 2.4 V and -40 C a longer pair left MR no headroom, so that the clamp's leak into NB
# followed VDD (PSRR at 1 kHz 37.7 dB with 4/2)
CLAMP_SWITCH = (16.0, 0.5)
# The bleeders keep the top mirror on while the pair is off at start-up. Two devices of 2/20 in
# series pass the current of one 1/20 device on four times its area, which halves their offset
# term.
BLEEDER = (2, 2.0, 20.0)

# budgets
VOS_TARGET_MV = 0.15            # op-amp input offset, one sigma
IQ_CAP_UA = 20.0                # supply current at 3.3 V, every corner (design review, DR-20)
PM_MIN_DEG = 55.0
SLEW_MIN_V_PER_US = 0.05        # pgate's swing of about 1.5 V at 2.4 V within 30 us
PGATE_EXTRA = 1.02              # MPD, MKICK and the op-amp's output drains over the legs' gates


# the legs on PB with a drain held at the voltage that it sees at tt and 3.3 V; NB's legs (MB,
# its clamp MX and the clamp's replica MR) are run in their own circuit, because the clamp stays a
# little on and adds to the sinks' current
LEGS = {
    "tail":         (TAIL_UNITS, 1.6),
    "casc":         (CASC_UNITS, 1.17),
    "tail_replica": (TAIL_REPLICA_UNITS, 2.8),
    "bleed":        (BLEED_UNITS, 1.0),
}
NB_LEGS = {"sink": SINK_UNITS, "clamp": CLAMP_UNITS, "replica": REPLICA_UNITS}
SINK_RATIO = SINK[1] / SINK_DIODE_W_UM


@dataclass
class Branches:
    """Currents of the op-amp's branches at one corner, uA: a unit leg of the bias cell and each
    leg on PB at its own width and drain voltage, so that a narrow leg's error counts."""
    unit: float
    legs: dict[str, float]

    @property
    def tail(self) -> float:
        return self.legs["tail"]

    @property
    def sink(self) -> float:
        """One folding sink, SINK_RATIO times its diode's current: MB's leg and the clamp's."""
        return SINK_RATIO * (self.legs["sink"] + self.legs["clamp"])

    @property
    def fold(self) -> float:
        """One folded branch from VDD through the top mirror: its sink less half the tail, and
        a bleeder."""
        return self.sink - self.tail / 2 + self.legs["bleed"]

    def supply(self) -> float:
        """The bias cell's two branches, every leg on PB, and the two folded branches."""
        return 2 * self.unit + sum(self.legs.values()) + 2 * self.fold


@dataclass
class Loop:
    legs: Legs
    pair_n: int
    branches: Branches          # at tt
    gm_per_a: dict[str, float]
    pair_cgg_f: float           # one finger
    terms_mv: dict[str, float]
    vos_sigma_mv: float
    ugf_hz: float
    pm_deg: float
    pnp_pf: tuple[float, float]  # Q1's group, Q2's group
    slew_v_per_us: float
    pgate_pf: float
    input_pf: float
    gate_um2: dict[str, float]
    resistor_um2: float
    branches_by_corner: dict[str, Branches] = field(default_factory=dict)
    pullup_by_corner_ua: dict[str, float] = field(default_factory=dict)


# ---- the bias cell's current at each process and temperature -----------------------------------


def bias_deck(vdd: float) -> str:
    """The bias cell with its start-up, as midvbe_amp draws it, from VDD; a unit leg and each
    leg on PB, their drains held at their working voltage through ammeters; a start-up
    pull-up as MPSU and MPU stand in the block, their drains held low."""
    wn, ln = BIAS_N
    wp, lp = BIAS_P
    lines = [f"vdd vdd 0 {vdd:g}", "vpd pd 0 0", f"vpdb pdb 0 {vdd:g}",
             f"xmpa na pb vdd vdd {PFET} w={wp:g} l={lp:g}",
             f"xmpb pb pb vdd vdd {PFET} w={wp:g} l={lp:g}",
             f"xmna na na 0 0 {NFET} w={wn:g} l={ln:g}"]
    lines += [f"xmnbb{k} pb na rr 0 {NFET} w={wn:g} l={ln:g}" for k in range(BIAS_RATIO)]
    nodes = ["rr"] + [f"rb{j}" for j in range(1, RB_UNITS)] + ["0"]
    lines += [f"xrb{j} {nodes[j]} {nodes[j + 1]} 0 {RES} l={RB_L_UM:g} mult=1"
              for j in range(RB_UNITS)]
    nodes = ["vdd"] + [f"pu{j}" for j in range(1, 8)] + ["su"]
    lines += [f"xmpsu{j} {nodes[j + 1]} pd {nodes[j]} vdd {PFET} w=0.5 l=20" for j in range(8)]
    lines += [f"xmnsu su na 0 0 {NFET} w={START_W_UM:g} l={ln:g}",
              f"xmsu pb su 0 0 {NFET} w=0.5 l=20"]
    saved = []
    for name, (units, drain_v) in {"unit": (1.0, 1.0), **LEGS}.items():
        width = round(wp * units, 2)
        lines += [f"vm{name} vdd s{name} 0",
                  f"xm{name} d{name} pb s{name} s{name} {PFET} w={width:g} l={lp:g}",
                  f"vd{name} d{name} 0 {drain_v:g}"]
        saved.append(f"i(vm{name})")
    # NB with its diode MNB, and the clamp: MX's current passes MNX while NB is under the
    # replica MNBR's level less MNXR's VGS
    drains = {"sink": "nb", "clamp": "dx", "replica": "dr"}
    for name, units in NB_LEGS.items():
        width = round(wp * units, 2)
        lines += [f"vm{name} vdd s{name} 0",
                  f"xm{name} {drains[name]} pb s{name} s{name} {PFET} w={width:g} l={lp:g}"]
        saved.append(f"i(vm{name})")
    series, _, length = SINK
    for tag, top, width in (("mnb", "nb", SINK_DIODE_W_UM), ("mnbr", "rb", SINK_REPLICA_W_UM)):
        nodes = [top] + [f"{tag}{j}" for j in range(1, series)] + ["0"]
        lines += [f"x{tag}{j} {nodes[j]} {top} {nodes[j + 1]} 0 {NFET} w={width:g} l={length:g}"
                  for j in range(series)]
    lines += [f"xmnxr dr dr rb 0 {NFET} w={CLAMP_SWITCH[0]:g} l={CLAMP_SWITCH[1]:g}",
              f"xmnx dx dr nb 0 {NFET} w={CLAMP_SWITCH[0]:g} l={CLAMP_SWITCH[1]:g}"]
    nodes = ["vdd"] + [f"up{j}" for j in range(1, 8)] + ["dup"]
    lines += [f"xmup{j} {nodes[j + 1]} pd {nodes[j]} vdd {PFET} w=0.5 l=20" for j in range(8)]
    lines += ["vup dup 0 0", f".save {' '.join(saved)} i(vup)", ".dc temp -40 125 1"]
    return "\n".join(lines)


def bias_currents(folder: Path, corners: list[Corner]) -> tuple[dict[str, Branches],
                                                                dict[str, float]]:
    """The op-amp's branches at each corner's process and temperature and 3.3 V, scaled by the
    corner's res factor, because RB sets them as n V_T ln K / RB; and a start-up pull-up's
    current, which the res corner does not move."""
    out, pullup, runs = {}, {}, {}
    for corner in corners:
        if corner.process not in runs:
            runs[corner.process] = ngspice.run(f"bias {corner.process}", bias_deck(3.3),
                                               folder / f"bias_{corner.process}",
                                               section=corner.process)
        run = runs[corner.process]
        temps = run["temp-sweep"]
        k = int(np.argmin(np.abs(temps - corner.temp_c)))
        scale = resistor_scale(corner.res, RES_W_UM, RB_L_UM)

        def current(name):
            return abs(float(run[f"i(vm{name})"][k])) * 1e6 / scale

        unit = current("unit")
        if not 0.05 < unit < 5.0:
            raise SizerError(f"bias cell at {corner.name}: {unit:.4g} uA a unit, not started")
        out[corner.name] = Branches(unit, {name: current(name) for name in {**LEGS, **NB_LEGS}})
        pullup[corner.name] = abs(float(run["i(vup)"][k])) * 1e6
    return out, pullup


# ---- devices at their currents ------------------------------------------------------------------


def device_deck(branches: Branches) -> str:
    """Each group as a diode at its current and 1 % more, for gm/I: one input finger at each
    count's current, the sinks, the top mirror and the bleeders; the input finger's Cgg."""
    lines = ["vdd vdd 0 3.3"]
    saved = []
    tail, sink, fold = branches.tail * 1e-6, branches.sink * 1e-6, branches.fold * 1e-6

    def stack(tag, kind, w, l, series, current):
        model = PFET if kind == "p" else NFET
        for step, scale in (("a", 1.0), ("b", 1.01)):
            gate = f"g{tag}{step}"
            saved.append(f"v({gate})")
            ends = (["vdd"] if kind == "p" else [gate]) + \
                [f"n{tag}{step}_{j}" for j in range(1, series)] + \
                ([gate] if kind == "p" else ["0"])
            body = "vdd" if kind == "p" else "0"
            for j in range(series):
                d, s = (ends[j + 1], ends[j]) if kind == "p" else (ends[j], ends[j + 1])
                # drain and source areas as the kit's symbol writes them, for the junctions
                lines.append(f"xm{tag}{step}_{j} {d} {gate} {s} {body} {model} w={w:g} l={l:g}"
                             f" ad={w * 0.29:g} as={w * 0.29:g} pd={2 * (w + 0.29):g}"
                             f" ps={2 * (w + 0.29):g}")
            source = f"i{tag}{step} {gate} 0" if kind == "p" else f"i{tag}{step} vdd {gate}"
            lines.append(f"{source} dc {current * scale:.9g}")

    for count in PAIR_FINGERS:
        stack(f"pair{count}", "p", *PAIR_FINGER, 1, tail / 2 / count)
    stack("sink", "n", SINK[1], SINK[2], SINK[0], sink)
    stack("top", "p", TOP[1], TOP[2], TOP[0], fold)
    stack("bleed", "n", BLEEDER[1], BLEEDER[2], BLEEDER[0], branches.legs["bleed"] * 1e-6)
    saved += [f"@m.xmpair{count}a_0.m{PFET}[cgg]" for count in PAIR_FINGERS]
    lines.append(f".save {' '.join(saved)}")
    lines.append(".op")
    return "\n".join(lines)


def characterise(folder: Path, branches: Branches) -> tuple[dict[str, float], dict[int, float]]:
    """gm/I of each group, and Cgg of one input finger at each count."""
    run = ngspice.run("loop devices", device_deck(branches), folder / "devices")

    def q(device, model, name):
        return abs(float(run[f"@m.{device}.m{model}[{name}]"][0]))


    def gm(tag, kind):
        return gm_over_i(run[f"v(g{tag}a)"][0], run[f"v(g{tag}b)"][0], kind, tag)

    gm_per_a = {f"pair{count}": gm(f"pair{count}", "p") for count in PAIR_FINGERS}
    gm_per_a |= {name: gm(name, kind) for name, kind in
                 (("sink", "n"), ("top", "p"), ("bleed", "n"))}
    cgg = {n: q(f"xmpair{n}a_0", PFET, "cgg") for n in PAIR_FINGERS}
    return gm_per_a, cgg


def stage_deck(branches: Branches, pair_n: int, va_v: float, out_v: float) -> str:
    """The op-amp's signal path at tt and 3.3 V: the pair with its tail current, the sinks,
    cascodes, top mirror and bleeders, each biased by its diode at its branch's current, OUT
    held at pgate's voltage; 1 V of AC between the inputs, for OUT's current over frequency."""
    def stack(tag, kind, top, gate, foot, body, w, l, series):
        model = PFET if kind == "p" else NFET
        nodes = [top] + [f"{tag}_{j}" for j in range(1, series)] + [foot]
        out = []
        for j in range(series):
            d, s = (nodes[j + 1], nodes[j]) if kind == "p" else (nodes[j], nodes[j + 1])
            out.append(f"x{tag}{j} {d} {gate} {s} {body} {model} w={w:g} l={l:g}"
                       f" ad={w * 0.29:g} as={w * 0.29:g} pd={2 * (w + 0.29):g}"
                       f" ps={2 * (w + 0.29):g}")
        return out

    series, sink_w, sink_l = SINK
    top_series, top_w, top_l = TOP
    bleed_series, bleed_w, bleed_l = BLEEDER
    ua = 1e-6
    lines = ["vdd vdd 0 3.3", f"vout out 0 {out_v:.9g}",
             f"vinp inp 0 dc {va_v:.9g} ac 0.5", f"vinn inn 0 dc {va_v:.9g} ac -0.5",
             f"itail vdd tail dc {branches.tail * ua:.9g}",
             f"inb vdd nb dc {(branches.legs['sink'] + branches.legs['clamp']) * ua:.9g}",
             f"inc vdd nc dc {branches.legs['casc'] * ua:.9g}",
             f"ibl vdd bl dc {branches.legs['bleed'] * ua:.9g}"]
    w, l = PAIR_FINGER
    for k in range(pair_n):
        lines += stack(f"mp1_{k}_", "p", "tail", "inn", "f1", "tail", w, l, 1)
        lines += stack(f"mp2_{k}_", "p", "tail", "inp", "f2", "tail", w, l, 1)
    lines += stack("mn1", "n", "f1", "nb", "0", "0", sink_w, sink_l, series)
    lines += stack("mn2", "n", "f2", "nb", "0", "0", sink_w, sink_l, series)
    lines += stack("mnb", "n", "nb", "nb", "0", "0", SINK_DIODE_W_UM, sink_l, series)
    lines += stack("mc1", "n", "y1", "nc", "f1", "0", *CASC, 1)
    lines += stack("mc2", "n", "out", "nc", "f2", "0", *CASC, 1)
    lines += stack("mnc", "n", "nc", "nc", "0", "0", CASC_DIODE[1], CASC_DIODE[2], CASC_DIODE[0])
    lines += stack("mp3", "p", "vdd", "y1", "y1", "vdd", top_w, top_l, top_series)
    lines += stack("mp4", "p", "vdd", "y1", "out", "vdd", top_w, top_l, top_series)
    lines += stack("mnbl", "n", "bl", "bl", "0", "0", bleed_w, bleed_l, bleed_series)
    lines += stack("mbl1", "n", "y1", "bl", "0", "0", bleed_w, bleed_l, bleed_series)
    lines += stack("mbl2", "n", "out", "bl", "0", "0", bleed_w, bleed_l, bleed_series)
    lines += [".save i(vout)", AC_SWEEP]
    return "\n".join(lines)


def stage_response(folder: Path, branches: Branches, pair_n: int, va_v: float,
                   out_v: float) -> tuple:
    """The op-amp's transconductance over frequency, positive at DC. Its stacks are long
    enough that their channels act as RC lines, so the response is read, not taken as poles."""
    run = ngspice.run("op-amp stage", stage_deck(branches, pair_n, va_v, out_v),
                      folder / "stage")
    freqs = np.real(run["frequency"])
    gain = -np.asarray(run["i(vout)"], dtype=complex)
    if not gain[0].real > 0:
        raise SizerError(f"op-amp stage: a transconductance of {gain[0]} at DC")
    return freqs, gain


# ---- offset, loop gain and slew -----------------------------------------------------------------


def offset_terms(pair_n: int, gm_per_a: dict[str, float], branches: Branches) -> dict[str, float]:
    """Each matched group's threshold sigma, sqrt(2) A_VT / sqrt(area), referred to the input
    through its gm over the pair's, in mV."""
    a_p = card.vth_mismatch_mv_um(PFET)
    a_n = card.vth_mismatch_mv_um(NFET)
    tail, sink, fold = branches.tail, branches.sink, branches.fold
    bleed = branches.legs["bleed"]
    gm_pair = gm_per_a[f"pair{pair_n}"] * tail / 2

    def term(a, area, gm):
        return gm / gm_pair * math.sqrt(2) * a / math.sqrt(area)

    return {
        "pair": math.sqrt(2) * a_p / math.sqrt(pair_n * PAIR_FINGER[0] * PAIR_FINGER[1]),
        "sinks": term(a_n, SINK[0] * SINK[1] * SINK[2], gm_per_a["sink"] * sink),
        "top": term(a_p, TOP[0] * TOP[1] * TOP[2], gm_per_a["top"] * fold),
        "bleeders": term(a_n, BLEEDER[0] * BLEEDER[1] * BLEEDER[2], gm_per_a["bleed"] * bleed),
    }


def pnp_deck(device: str, i_a: float, m1: int) -> str:
    """Q1's m1 units and Q2's 8 m1 units, each group at the branch current from a current
    source with an AC part, for the emitters' admittance at 10 kHz."""
    lines = []
    for tag, units in (("q1", m1), ("q2", 8 * m1)):
        lines += [f"x{tag}_{k} e{tag} 0 0 sky130_fd_pr__pnp_05v5_{device}" for k in range(units)]
        lines.append(f"i{tag} 0 e{tag} dc {i_a:.9g} ac 1")
    lines += [".save v(eq1) v(eq2)", ".ac lin 1 10k 10k"]
    return "\n".join(lines)


def pnp_admittance(folder: Path, device: str, i_a: float, m1: int) -> tuple[float, float]:
    """Capacitance of Q1's group and of Q2's group at the branch current, from the emitters'
    AC voltage for 1 A at 10 kHz: mostly diffusion capacitance, which a group's current sets."""
    run = ngspice.run("pnp groups", pnp_deck(device, i_a, m1), folder / "pnp")
    caps = []
    for tag in ("q1", "q2"):
        admittance = 1 / complex(run[f"v(e{tag})"][0])
        caps.append(admittance.imag / (2 * math.pi * 1e4))
    if not all(c > 0 for c in caps):
        raise SizerError(f"pnp groups: no capacitance in {caps}")
    return caps[0], caps[1]


def loop_gain(freq_hz, gm_pair, gm_leg, r1_ohm: float, re_ohm: float, c_pgate: float,
              c_input: float, poles_hz: dict[str, float], c_q1: float = 0.0,
              c_q2: float = 0.0) -> complex:
    """Loop gain broken at pgate, by hand: the op-amp's transconductance into pgate's
    capacitance, and the legs' equal currents into va (Q1) and vb (R1 to e2, Q2). The pair's
    gates load va and vb against TAIL, which follows their mean, so the two sides' gate
    capacitance acts as half of one side's from va to vb; Q1's and Q2's groups load va and e2
    with their capacitance. gm_pair and gm_leg are numbers or functions of f; poles_hz are
    further poles."""
    s = 2j * math.pi * freq_hz
    g_e, g_r, y = 1 / re_ohm, 1 / r1_ohm, s * c_input / 2
    # nodal equations of va, vb and e2 with the same current into va and vb
    matrix = np.array([[g_e + s * c_q1 + y, -y, 0],
                       [-y, g_r + y, -g_r],
                       [0, -g_r, g_r + g_e + s * c_q2]], dtype=complex)
    va, vb, _ = np.linalg.solve(matrix, np.array([1, 1, 0], dtype=complex))
    pair = gm_pair(freq_hz) if callable(gm_pair) else gm_pair
    leg = gm_leg(freq_hz) if callable(gm_leg) else gm_leg
    gain = pair / (s * c_pgate) * leg * (vb - va)
    for pole in poles_hz.values():
        gain /= 1 + s / (2 * math.pi * pole)
    return complex(gain)


def slew_v_per_us(sink_a: float, tail_a: float, c_pgate_f: float) -> float:
    """pgate's slew rate: with the pair switched to one side, OUT is pulled by one sink, or the
    top mirror pushes the other sink's current, whichever the tail leaves."""
    return min(sink_a, tail_a) / c_pgate_f * 1e-6


def crossing(gain_at) -> tuple[float, float]:
    """Unity-gain frequency and phase margin of a loop gain given as a function of f, by
    bisection on |T| between 10 Hz and 100 MHz."""
    lo, hi = 10.0, 1e8
    if not abs(gain_at(lo)) > 1 > abs(gain_at(hi)):
        raise SizerError("the loop gain does not cross unity between 10 Hz and 100 MHz")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(gain_at(mid)) > 1 else (lo, mid)
    phase = math.degrees(cmath.phase(gain_at(lo)))
    return lo, 180.0 + phase if phase <= 0 else phase - 180.0


# ---- the loop ------------------------------------------------------------------------------------


def gate_areas(pair_n: int, legs: Legs) -> dict[str, float]:
    """Gate area of each cell of the loop, um2."""
    wn, ln = BIAS_N
    wp, lp = BIAS_P
    pb_units = (TAIL_UNITS + SINK_UNITS + CLAMP_UNITS + REPLICA_UNITS + CASC_UNITS
                + TAIL_REPLICA_UNITS + BLEED_UNITS)
    amp = (2 * pair_n * PAIR_FINGER[0] * PAIR_FINGER[1]
           + SINK[0] * SINK[2] * (2 * SINK[1] + SINK_DIODE_W_UM + SINK_REPLICA_W_UM)
           + 2 * CASC[0] * CASC[1] + CASC_DIODE[0] * CASC_DIODE[1] * CASC_DIODE[2]
           + 2 * TOP[0] * TOP[1] * TOP[2] + CLAMP[0] * CLAMP[1]
           + 3 * BLEEDER[0] * BLEEDER[1] * BLEEDER[2]
           + (1 + BIAS_RATIO) * wn * ln + START_W_UM * ln + 2 * wp * lp + pb_units * wp * lp
           # start-up and power-down of the bias cell, the clamps' switches and followers
           + 8 * 0.5 * 20 + 0.5 * 20 + 0.42 * 0.5 + 2 * 0.5 + 0.42 * 0.5
           + 2 * CLAMP_SWITCH[0] * CLAMP_SWITCH[1] + 2 * 4 * 1)
    mirror = 6 * legs.gate_um2 + 4 * 0.5
    start = 2 * 0.5 + 1 * 0.5 + 8 * 0.5 * 20 + 4 * 8 + 0.42 * 0.5 + 0.5 * 20 + 5 * 0.42 * 0.5
    return {"midvbe_amp": amp, "midvbe_mirror": mirror, "midvbe_start": start}


def size_loop(folder: Path, legs: Legs, i_ua: float, r1_ohm: float, re_ohm: float,
              corners: list[Corner], pnp: tuple[str, int], va_v: float) -> Loop:
    """The input pair's fingers for the offset budget; the loop's figures at tt."""
    branches, pullup = bias_currents(folder, corners)
    if "tt" not in branches:
        raise SizerError("no corner tt to size the loop at")
    tt = branches["tt"]
    gm_per_a, finger_cgg = characterise(folder, tt)
    chosen = None
    for count in PAIR_FINGERS:
        terms = offset_terms(count, gm_per_a, tt)
        if math.sqrt(sum(v ** 2 for v in terms.values())) <= VOS_TARGET_MV:
            chosen = count
            break
    # past the largest count the budget stays a miss
    chosen = chosen or PAIR_FINGERS[-1]
    terms = offset_terms(chosen, gm_per_a, tt)

    tail, sink = tt.tail * 1e-6, tt.sink * 1e-6
    # M1..M4 with their sources following pgate; the spare legs, off, at their whole Cgg
    c_pgate = (4 * legs.gate_f + 2 * legs.spare_gate_f) * PGATE_EXTRA
    c_input = chosen * finger_cgg[chosen]
    c_q1, c_q2 = pnp_admittance(folder, pnp[0], i_ua * 1e-6, pnp[1])
    stage = stage_response(folder, tt, chosen, va_v, legs.gate_v)
    ugf, pm = crossing(lambda f: loop_gain(
        f, lambda x: at_frequency(*stage, x), legs.gm_at, r1_ohm, re_ohm, c_pgate, c_input, {},
        c_q1, c_q2))
    return Loop(
        legs=legs, pair_n=chosen, branches=tt, gm_per_a=gm_per_a,
        pair_cgg_f=finger_cgg[chosen], terms_mv=terms,
        vos_sigma_mv=math.sqrt(sum(v ** 2 for v in terms.values())),
        ugf_hz=ugf, pm_deg=pm, pnp_pf=(c_q1 * 1e12, c_q2 * 1e12),
        slew_v_per_us=slew_v_per_us(sink, tail, c_pgate), pgate_pf=c_pgate * 1e12,
        input_pf=c_input * 1e12, gate_um2=gate_areas(chosen, legs),
        resistor_um2=6 * legs.resistor_um2 + RB_UNITS * RES_W_UM * RB_L_UM,
        branches_by_corner=branches, pullup_by_corner_ua=pullup)


def supply_current(core_ua: float, branches: Branches, pullup_ua: float) -> float:
    """Supply current at one corner, uA: the four branch legs, the op-amp's branches, and the
    pull-ups of the two start-ups (the bias cell's and the block's). The clamps' leak is left
    out."""
    return 4 * core_ua + branches.supply() + 2 * pullup_ua
