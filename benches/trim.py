# ----------------------------------------------------------------------------------------------
# benches/trim.py: code steps and switch resistance of the trim
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import sys
from pathlib import Path

# the project's root, for the reader of print lines that midvbe/printed.py holds
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from midvbe.printed import read_groups, run_post  # noqa: E402

CODES = 32
MID_CODE = 16
REGULATES_V = 1e-3              # |va - vb| at every code, or the run is refused
FIELDS = ("code", "pins_code", "vref_v", "va_vb_v", "tail_vsd_v", "ron_ohm")


class BenchError(Exception):
    """The trim file is missing or garbled, or a code of it does not regulate."""


# ---- inputs

def read_codes(path: Path) -> list[dict[str, float]]:
    """The deck's print lines, one group of FIELDS a code, codes 0 to 31 in order. The pins
    must carry 32 different codes, in whatever order the register maps them: a model that did not
    load, or a register that never latched, leaves them at one code."""
    points = read_groups(path, FIELDS, BenchError)
    if len(points) != CODES:
        raise BenchError(f"{len(points)} codes, not {CODES}")
    pins = sorted(point["pins_code"] for point in points)
    if pins != list(range(CODES)):
        raise BenchError(f"the trim pins carried {len(set(pins))} different codes, not {CODES}")
    for code, point in enumerate(points):
        if point["code"] != code:
            raise BenchError(f"code {point['code']:g} where code {code} belongs")
        if abs(point["va_vb_v"]) > REGULATES_V:
            raise BenchError(f"the loop does not regulate at code {code}"
                             f" (va - vb = {point['va_vb_v'] * 1e3:.4g} mV)")
        if point["vref_v"] <= 0:
            raise BenchError(f"VREF is {point['vref_v']:g} V at code {code}")
        if point["ron_ohm"] <= 0:
            raise BenchError(f"the switch path reads {point['ron_ohm']:g} ohm at code {code}")
    return points


# ---- figures

def mean_step(volts: list[float]) -> float:
    """The LSB: (VREF(31) - VREF(0)) / 31."""
    if len(volts) != CODES:
        raise BenchError(f"{len(volts)} codes, not {CODES}")
    return (volts[-1] - volts[0]) / (CODES - 1)


def step_min_lsb(volts: list[float]) -> float:
    """The smallest of the 31 steps, in units of the mean step. A string that falls from code 0
    to code 31 has a negative mean step, and reads at or below -1 LSB."""
    lsb = mean_step(volts)
    if lsb == 0:
        raise BenchError("VREF is the same at code 0 and code 31")
    return min(after - before for before, after in zip(volts, volts[1:])) / abs(lsb)


def figures(points: list[dict[str, float]]) -> dict[str, float]:
    volts = [point["vref_v"] for point in points]
    worst_switch = max(points, key=lambda point: point["ron_ohm"])
    worst_error = max(points, key=lambda point: abs(point["va_vb_v"]))
    each = {f"ron_code{int(point['code']):02d}_kohm": point["ron_ohm"] / 1e3 for point in points}
    return {"step_min_lsb": step_min_lsb(volts),
            "lsb_mv": mean_step(volts) * 1e3,
            "range_pct": (volts[-1] - volts[0]) / volts[MID_CODE] * 100,
            "ron_max_kohm": worst_switch["ron_ohm"] / 1e3,
            "ron_max_code": worst_switch["code"],
            "va_vb_mv": worst_error["va_vb_v"] * 1e3,
            "tail_vsd_v": min(point["tail_vsd_v"] for point in points)} | each


def main(argv: list[str]) -> int:
    return run_post("trim", lambda run: figures(read_codes(run / "trim.txt")), BenchError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
