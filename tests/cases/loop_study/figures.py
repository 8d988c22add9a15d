# ----------------------------------------------------------------------------------------------
# figures.py: the loop study's figures of one candidate
# ----------------------------------------------------------------------------------------------
# Run from the project's root after measure.sh, in the virtualenv:
# .venv/bin/python tests/cases/loop_study/figures.py CANDIDATE
# Reads build/study/runs/CANDIDATE/ and prints the figures as Markdown rows. With --offset
# PROBE it prints the formula's offset of an offset probe run by run.sh into
# build/study/runs/PROBE (iq, 40 samples at tt). The op-amp's
# sigma(Vos) is the sizer's formula: each matched pair's threshold sigma, sqrt(2) A_VT / sqrt(area),
# referred to the input by its gm over the input pair's; gm/I of a stack comes from a
# diode-connected copy at its operating current and 1 % more, as the sizer measures it.
from __future__ import annotations

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent.parent.parent))
import probes  # noqa: E402
from midvbe import card, sizer  # noqa: E402

_SPEC = importlib.util.spec_from_file_location("loop_post", HERE.parent.parent.parent / "benches/loop.py")
LOOP = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(LOOP)

RUNS = Path("build/study/runs")
FIVE = ("tt", "ss_cold_2v4", "ff_hot_5v0", "sf_hot_2v4", "fs_cold_5v0")
A_VT_MV_UM = {kind: card.vth_mismatch_mv_um(f"sky130_fd_pr__{model}_g5v0d10v5")
              for kind, model in (("p", "pfet"), ("n", "nfet"))}
RES_PELGROM_PCT_UM = 3.47                # res_xhigh_po body_pelgrom (body term only)
PRINTED = re.compile(r"^(\w+) (\w+)(?: vdd=[\d.]+)?(?: mismatch)?: (.*)$")


class FigureError(Exception):
    """A bench printed nothing, or printed something unreadable."""


# ---- what signoff printed

def printed(folder: Path, bench: str, run: str | None = None) -> dict[str, dict[str, str]]:
    """corner: {name: value} of the bench from RUN.txt (RUN is the bench's name unless given);
    a mismatch line keeps its 'lo..hi(sigma s)' text."""
    text = (folder / f"{run or bench}.txt").read_text()
    found: dict[str, dict[str, str]] = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match[1] != bench:
            continue
        corner = match[2] + (" mismatch" if " mismatch:" in line else "")
        items = re.split(r", (?=\w+=)", match[3])
        if not all(re.fullmatch(r"\w+=.+", item) for item in items):
            found[corner] = {"error": match[3]}
            continue
        found[corner] = dict(item.split("=", 1) for item in items)
    return found


def number(values: dict[str, str], name: str) -> float:
    if name not in values:
        raise FigureError(f"no {name}: {values.get('error', values)}")
    try:
        return float(values[name])
    except ValueError:
        raise FigureError(f"{name} is not a number: {values[name]}") from None


def sigma_of(text: str) -> float:
    match = re.search(r"sigma ([-\d.e]+)", text)
    if not match:
        raise FigureError(f"no sigma in {text}")
    return float(match[1])


def startup_cases(folder: Path, corner: str, run: str = "startup") -> dict[str, list[float]]:
    path = folder / run / "spec/startup" / corner / "startup.txt"
    cases = {}
    for line in path.read_text().split("\n"):
        if line.strip():
            words = line.split()
            cases[words[0]] = [float(word) for word in words[1:]]
    return cases


def recovered_loop(folder: Path, corner: str) -> dict[str, str]:
    """The loop bench's figures of a run that signoff voided for an ngspice error: its own
    loop.txt through benches/loop.py, and va - vb and the tail's VSD from its log."""
    run = folder / "loop/spec/loop" / corner
    try:
        log = (run / "run.log").read_text()
        freqs, loop = LOOP.read_loop(run / "loop.txt")
        values = LOOP.figures(freqs, loop)
    except (OSError, LOOP.BenchError) as err:
        raise FigureError(f"{corner}: no loop figures in the run: {err}") from None
    for name in ("va_vb_mv", "tail_vsd_v"):
        match = re.search(rf"^{name} = (\S+)$", log, re.M)
        if not match:
            raise FigureError(f"{corner}: no {name} in {run / 'run.log'}")
        values[name] = float(match[1])
    return {name: str(value) for name, value in values.items()}


# ---- operating points through ngspice, on a bench's own run folder

def operating_point(run: Path, prefix: str, vectors: list[str]) -> dict[str, float]:
    """The op of the run's deck, the vectors printed one by one."""
    deck = (run / "run.sp").read_text()
    start, end = deck.index(".control"), deck.index(".endc")
    lines = ["set num_threads=1", "alterparam temp_c = $temp", "reset", "op"]
    for k, vector in enumerate(vectors):
        lines += [f"let q{k} = {vector.replace('@P', prefix)}", f"print q{k}"]
    (run / "figures.sp").write_text(deck[:start] + ".control\n" + "\n".join(lines) + "\n"
                                    + deck[end:])
    out = subprocess.run(["ngspice", "-b", "figures.sp"], cwd=run, capture_output=True,
                         text=True).stdout
    values = dict(re.findall(r"^q(\d+) = (\S+)", out, re.M))
    if len(values) != len(vectors):
        raise FigureError(f"{run}: {len(values)} of {len(vectors)} values printed")
    return {vector: float(values[str(k)]) for k, vector in enumerate(vectors)}


def device(name: str, kind: str, quantity: str) -> str:
    model = "pfet" if kind == "p" else "nfet"
    return f"@m.@P{name}.msky130_fd_pr__{model}_g5v0d10v5[{quantity}]"


def gm_per_a(run: Path, kind: str, series: int, w: float, l: float, current: float) -> float:
    """gm/I of a diode-connected stack at `current` and 1.01 times it, from the run's models."""
    header = (run / "run.sp").read_text().split(".include cells.spice")[0]
    model = "pfet" if kind == "p" else "nfet"
    lines = [header, "vdd vdd 0 3.3"]
    for tag, scale in (("a", 1.0), ("b", 1.01)):
        nets = ([f"g{tag}"] + [f"s{tag}{j}" for j in range(1, series)] + ["0"] if kind == "n"
                else ["vdd"] + [f"s{tag}{j}" for j in range(1, series)] + [f"g{tag}"])
        for j in range(series):
            top, bottom = nets[j], nets[j + 1]
            if kind == "n":
                lines.append(f"xm{tag}{j} {top} g{tag} {bottom} 0 sky130_fd_pr__{model}_g5v0d10v5"
                             f" w={w:g} l={l:g}")
            else:
                lines.append(f"xm{tag}{j} {bottom} g{tag} {top} vdd sky130_fd_pr__{model}_g5v0d10v5"
                             f" w={w:g} l={l:g}")
        source = f"i{tag} vdd g{tag}" if kind == "n" else f"i{tag} g{tag} 0"
        lines.append(f"{source} dc {current * scale:.9g}")
    lines += [".control", "op", "print v(ga) v(gb)", ".endc", ".end"]
    (run / "gm.sp").write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", "gm.sp"], cwd=run, capture_output=True, text=True).stdout
    values = dict(re.findall(r"^v\((g[ab])\) = (\S+)", out, re.M))
    if set(values) != {"ga", "gb"}:
        raise FigureError(f"{run}/gm.sp printed {values}")
    try:
        return sizer.gm_over_i(float(values["ga"]), float(values["gb"]), kind, f"{run}/gm.sp")
    except sizer.SizerError as err:
        raise FigureError(str(err)) from None


# ---- the op-amp's offset and the mirror's matching by formula, at tt

def offset_terms(cand: str, run: Path | None = None, prefix: str = "") -> list[tuple[str, float]]:
    """The formula's terms at tt, on the loop bench's run unless another run (and the prefix of
    the block's instance in it) is given."""
    sizes = probes.CANDIDATES[cand][0]
    run = run or RUNS / cand / "loop/spec/loop/tt"
    count, wp, lp = sizes["pair"]
    pair_area = count * wp * lp
    if cand.startswith("a"):
        others = [("load MN3, MN4", "n", *sizes["load"], "xamp.xmn3_0")]
    else:
        others = [("sinks MN1, MN2", "n", *sizes["sink"], "xamp.xmn1_0"),
                  ("top mirror MP3, MP4", "p", *sizes["top"], "xamp.xmp3_0")]
    vectors = [device("xamp.xmp1_0", "p", "gm"), device("xamp.xmp1_0", "p", "id")]
    vectors += [device(name, kind, "id") for _, kind, *_, name in others]
    op = operating_point(run, prefix, vectors)
    gm_pair = abs(op[vectors[0]]) * count
    terms = [("input pair", math.sqrt(2) * A_VT_MV_UM["p"] / math.sqrt(pair_area))]
    for (label, kind, series, w, l, name), vector in zip(others, vectors[2:]):
        current = abs(op[vector])
        gm = gm_per_a(run, kind, series, w, l, current) * current
        area = series * w * l
        terms.append((label, gm / gm_pair * math.sqrt(2) * A_VT_MV_UM[kind] / math.sqrt(area)))
    return terms


def mirror_matching(cand: str) -> tuple[float, float] | None:
    """sigma(dI/I) of a degenerated leg against M2, in %: the device's threshold term through
    gm / (1 + gm R) and the resistor's body term through gm R / (1 + gm R)."""
    sizes = probes.CANDIDATES[cand][0]
    if "degenerated" not in sizes:
        return None
    (series, w, l), (unit_l, units, strings) = sizes["degenerated"]
    run = RUNS / cand / "loop/spec/loop/tt"
    vectors = [device("xmir.xm2_0", "p", "id"), "v(vdd) - v(@Pxmir.sm2)"]
    op = operating_point(run, "", vectors)
    current = abs(op[vectors[0]])
    resistance = op[vectors[1]] / current
    gm = gm_per_a(run, "p", series, w, l, current) * current
    loop_gain = gm * resistance
    sigma_vt = A_VT_MV_UM["p"] * 1e-3 / math.sqrt(series * w * l)
    device_pct = gm / (1 + loop_gain) * sigma_vt / current * 100
    unit_pct = RES_PELGROM_PCT_UM / math.sqrt(probes.RES_W_UM * unit_l)
    resistor_pct = unit_pct / math.sqrt(units * strings) * loop_gain / (1 + loop_gain)
    return math.sqrt(2) * device_pct, math.sqrt(2) * resistor_pct


# ---- headroom at the slow, cold, low-supply corners

def headroom(cand: str, corner: str) -> dict[str, float]:
    run = RUNS / cand / "loop/spec/loop" / corner
    if cand.startswith("a"):
        names = {"pair VSD": "v(tail) - v(xamp.x1)", "cascode VDS": "v(xamp.v1) - v(xamp.m4c)",
                 "load VDS under the cascode": "v(xamp.m4c)"}
    else:
        names = {"pair VSD": "v(tail) - v(xamp.f2)", "cascode VDS": "v(pgate) - v(xamp.f2)",
                 "sink VDS": "v(xamp.f2)"}
    names["tail VSD"] = "v(vdd) - v(tail)"
    op = operating_point(run, "", list(names.values()))
    return {label: op[vector] for label, vector in names.items()}


def offset_only(cand: str) -> int:
    """The formula's offset of an offset probe, on its mismatch run's nominal op at tt."""
    run = RUNS / cand / "spec/iq/tt_vdd_3.3"
    terms = offset_terms(cand, run, "xdut.")
    total = math.sqrt(sum(value ** 2 for _, value in terms))
    print(f"| {cand} | " + ", ".join(f"{label} {value:.4f}" for label, value in terms)
          + f" | total {total:.4f} mV |")
    return 0


def main(argv: list[str]) -> int:
    if argv[0] == "--offset":
        return offset_only(argv[1])
    cand = argv[0]
    folder = RUNS / cand
    loop = printed(folder, "loop")
    rows = []
    for corner in FIVE + ("ss_cold_2v4_rlow", "ss_cold_5v0"):
        values = loop.get(corner, {"error": "not run"})
        mark = ""
        if "error" in values and "ngspice" in values["error"]:
            try:
                values, mark = recovered_loop(folder, corner), " (e)"
            except FigureError:
                pass
        try:
            rows.append(f"| loop {corner}{mark} | {number(values, 'ugf_khz'):.1f} kHz |"
                        f" {number(values, 'phase_margin_deg'):.1f} deg |"
                        f" {number(values, 'loop_gain_db'):.1f} dB |"
                        f" va - vb {number(values, 'va_vb_mv'):+.4f} mV |"
                        f" tail VSD {number(values, 'tail_vsd_v'):.3f} V |")
        except FigureError as err:
            rows.append(f"| loop {corner} | {err} |")
    for run, step in (("startup", "0.5 us"), ("startup_fine", "0.2 us")):
        for corner in ("tt", "ss_cold_2v4", "fs_cold_5v0", "ss_cold_5v0"):
            try:
                cases = startup_cases(folder, corner, run)
                verdict = printed(folder, "startup", run).get(corner, {})
                figure = verdict.get("t99_us", verdict.get("error", "no figure"))
                rows.append(f"| startup, step {step}, {corner} | t99 " + ", ".join(
                    f"{name} {values[0]:.1f}" for name, values in cases.items())
                    + " us | tail at 95 % " + ", ".join(
                    f"{name} {values[1]:.1f}" for name, values in cases.items())
                    + " us | VREF at the end " + ", ".join(
                    f"{values[2]:.4f}" for values in cases.values()) + f" V | bench: {figure} |")
            except (OSError, IndexError, FigureError) as err:
                rows.append(f"| startup, step {step}, {corner} | {err} |")
    iq = printed(folder, "iq")
    rows.append("| iq at 3.3 V | " + " | ".join(
        f"{corner} {iq.get(corner, {}).get('idd_ua', 'none')} uA" for corner in FIVE) + " |")
    if (folder / "pd.txt").exists():
        pd = printed(folder, "pd")
        rows.append("| supply current with PD high | " + " | ".join(
            f"{corner} {pd.get(corner, {}).get('idd_off_na', 'none')} nA" for corner in FIVE) + " |")
    psrr = printed(folder, "psrr").get("tt", {})
    rows.append(f"| psrr tt | {psrr.get('psrr_1k_db', psrr.get('error', 'none'))} dB |")
    terms = offset_terms(cand)
    total = math.sqrt(sum(value ** 2 for _, value in terms))
    rows.append("| sigma(Vos) by formula | " + ", ".join(f"{label} {value:.4f}" for label, value
                                                       in terms) + f" | total {total:.4f} mV |")
    matching = mirror_matching(cand)
    if matching is not None:
        rows.append(f"| mirror sigma(dI/I) by formula, a leg against M2 | device {matching[0]:.3f} %,"
                    f" resistor {matching[1]:.3f} % | total {math.hypot(*matching):.3f} % |")
    if (folder / "mismatch.txt").exists():
        values = printed(folder, "iq", "mismatch").get("tt mismatch", {"error": "no line"})
        try:
            rows.append(f"| sigma of va - vb over 40 samples at tt |"
                        f" {sigma_of(values.get('va_vb_mv', values.get('error', '')))} mV |")
        except FigureError as err:
            rows.append(f"| sigma of va - vb over 40 samples at tt | {err} |")
    for corner in ("ss_cold_2v4", "ss_cold_2v4_rlow"):
        try:
            rows.append(f"| headroom {corner} | " + ", ".join(
                f"{label} {value:.3f} V" for label, value in headroom(cand, corner).items()) + " |")
        except (OSError, ValueError, FigureError) as err:
            rows.append(f"| headroom {corner} | {err} |")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
