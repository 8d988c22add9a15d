# ----------------------------------------------------------------------------------------------
# benches/tc.py: box-method TC of VREF of the tc and mctc benches
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import sys
from pathlib import Path

# the project's root, for the reader of print lines that midvbe/printed.py holds
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from midvbe.printed import read_groups, run_post  # noqa: E402

STEP_C = 5.0
RANGE_C = (-40.0, 125.0)
AT_C = 27.0
UNTRIMMED_CODE = 16
CODES = 32
REGULATES_V = 1e-3              # |va - vb| at every point, or the run is refused
SMOOTH_V = 1e-3                 # VREF's second difference over three 5 C points, at most
FIELDS = ("code", "temp_c", "vref_v", "va_vb_v")


class BenchError(Exception):
    """The tc file is missing or garbled, or a point of it does not regulate."""


# ---- inputs

def read_points(path: Path) -> list[dict[str, float]]:
    """The deck's print lines, NAME = VALUE, one group of FIELDS a point."""
    return read_groups(path, FIELDS, BenchError)


def sweeps(points: list[dict[str, float]], untrimmed: bool = True) -> tuple[dict, list[list[dict]]]:
    """The point at 27 C, then the sweep at its code and, with untrimmed, the sweep at code 16."""
    count = round((RANGE_C[1] - RANGE_C[0]) / STEP_C) + 1
    runs = 2 if untrimmed else 1
    if len(points) != 1 + runs * count:
        raise BenchError(f"{len(points)} points, not {1 + runs * count}")
    first = points[0]
    code = first["code"]
    if code != round(code) or not 0 <= code < CODES:
        raise BenchError(f"the trimmed code {code:g} is not one of 0 to {CODES - 1}")
    if abs(first["temp_c"] - AT_C) > 1e-6:
        raise BenchError(f"the first point is at {first['temp_c']:g} C, not {AT_C:g} C")
    runs_of = [points[1 + k * count:1 + (k + 1) * count] for k in range(runs)]

    for sweep, want_code in zip(runs_of, (code, UNTRIMMED_CODE)):
        for index, point in enumerate(sweep):
            want_c = RANGE_C[0] + index * STEP_C
            if abs(point["temp_c"] - want_c) > 1e-6:
                raise BenchError(f"temperature {point['temp_c']:g} C where {want_c:g} C belongs")
            if point["code"] != want_code:
                raise BenchError(f"code {point['code']:g} at {want_c:g} C in the sweep at"
                                 f" code {want_code:g}")

    for point in points:
        where = f"{point['temp_c']:g} C and code {point['code']:g}"
        if abs(point["va_vb_v"]) > REGULATES_V:
            raise BenchError(f"the loop does not regulate at {where}"
                             f" (va - vb = {point['va_vb_v'] * 1e3:.4g} mV)")
        if point["vref_v"] <= 0:
            raise BenchError(f"VREF is {point['vref_v']:g} V at {where}")
    for sweep in runs_of:
        smooth(sweep)
    return first, runs_of


def smooth(sweep: list[dict[str, float]]) -> None:
    """VREF(T) of a bandgap bends by tens of microvolts over 10 C. A point that jumps by a
    millivolt or more is an operating point that the checks above let through (one read 100 mV
    off its neighbours at -40 C, regulating and on R2'), so the sweep is refused."""
    for before, point, after in zip(sweep, sweep[1:], sweep[2:]):
        bend = before["vref_v"] - 2 * point["vref_v"] + after["vref_v"]
        if abs(bend) > SMOOTH_V:
            raise BenchError(f"VREF at code {point['code']:g} bends by {bend * 1e3:.4g} mV about"
                             f" {point['temp_c']:g} C: a point off its neighbours")


# ---- figures

def box_tc_ppm(volts: list[float]) -> float:
    """(max - min) / (mean x 165 C), in ppm/C."""
    mean = sum(volts) / len(volts)
    return (max(volts) - min(volts)) / (mean * (RANGE_C[1] - RANGE_C[0])) * 1e6


def figures(points: list[dict[str, float]], untrimmed: bool = True) -> dict[str, float]:
    first, runs_of = sweeps(points, untrimmed)
    found = {"tc_trim_ppm": box_tc_ppm([point["vref_v"] for point in runs_of[0]])}
    if untrimmed:
        found["tc_untrim_ppm"] = box_tc_ppm([point["vref_v"] for point in runs_of[1]])
    return found | {"vref_27_v": first["vref_v"], "code": first["code"]}


# tc sweeps the trimmed code and code 16; mctc, one sample of the Monte Carlo, the trimmed code
BENCHES = {"tc": True, "mctc": False}


def main(argv: list[str]) -> int:
    bench = argv[0] if argv else "tc"
    if bench not in BENCHES or len(argv) > 1:
        print(f"tc.py: usage: tc.py [{' | '.join(BENCHES)}], not {' '.join(argv)}", file=sys.stderr)
        return 2
    untrimmed = BENCHES[bench]
    return run_post(bench, lambda run: figures(read_points(run / f"{bench}.txt"), untrimmed),
                    BenchError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
