# ----------------------------------------------------------------------------------------------
# benches/startup.py: start-up time of VREF, worst of three cases
# ----------------------------------------------------------------------------------------------
# Runs after benches/startup.spice, in the project's root, and reads $SIGNOFF_DIR/startup.txt.
# A missing, garbled, duplicated or unknown case exits non-zero and prints no figure at all. A
# case whose VREF ends more than 10 % from the reference never settled within its span, so its
# t99 reads the span: a lower bound, past the row's limit, so that a dead core fails the row
# where a missing figure would only void the run.
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

# the project's root, for the post scripts' runner that midvbe/printed.py holds
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from midvbe.printed import run_post  # noqa: E402

CASES = ("a", "b", "c")
WINDOW_PCT = 10.0
FIELDS = ("t99_us", "tail95_us", "vref_v", "span_us")


class BenchError(Exception):
    """An input of the startup bench is missing or garbled."""


# ---- inputs

def reference_v(path: Path = Path("design/trim_target.spice")) -> float:
    """vref_target, the trim target: the one `.param vref_target = VALUE` line of the file."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    found = re.findall(r"(?m)^\.param\s+vref_target\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} .param vref_target lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{path}: vref_target is not a number: {found[0]}") from None
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"{path}: vref_target is not a positive number: {found[0]}")
    return value


def read_cases(path: Path) -> dict[str, dict[str, float]]:
    """One line a case: NAME T99_US TAIL95_US VREF_V SPAN_US."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    cases: dict[str, dict[str, float]] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 1 + len(FIELDS):
            raise BenchError(f"{path}: line {number} has {len(words)} fields, not"
                             f" {1 + len(FIELDS)}: {line.strip()}")
        name = words[0]
        if name not in CASES:
            raise BenchError(f"{path}: line {number}: no case {name}")
        if name in cases:
            raise BenchError(f"{path}: line {number}: case {name} again")
        values = {}
        for field, word in zip(FIELDS, words[1:]):
            try:
                value = float(word)
            except ValueError:
                raise BenchError(f"{path}: line {number}: {field} is not a number:"
                                 f" {word}") from None
            if not math.isfinite(value):
                raise BenchError(f"{path}: line {number}: {field} is {word}")
            values[field] = value
        for field in ("t99_us", "tail95_us"):
            if values[field] < 0:
                raise BenchError(f"{path}: line {number}: {field} is negative")
        if not values["span_us"] > 0:
            raise BenchError(f"{path}: line {number}: span_us is not positive")
        cases[name] = values
    missing = [name for name in CASES if name not in cases]
    if missing:
        raise BenchError(f"{path}: no case {', '.join(missing)}")
    return cases


# ---- figures

def figures(cases: dict[str, dict[str, float]], reference: float) -> dict[str, float]:
    """The largest t99 and tail time, each case's t99, and how many cases did not start; a
    case that did not start reads its span as its t99."""
    t99 = {}
    dead = 0
    for name in CASES:
        off_pct = (cases[name]["vref_v"] - reference) / reference * 100
        if abs(off_pct) > WINDOW_PCT:
            t99[name] = cases[name]["span_us"]
            dead += 1
        else:
            t99[name] = cases[name]["t99_us"]
    values = {"t99_us": max(t99.values()),
              "tail95_us": max(cases[name]["tail95_us"] for name in CASES),
              "dead_cases": float(dead)}
    for name in CASES:
        values[f"t99_{name}_us"] = t99[name]
    return values


def main(argv: list[str]) -> int:
    return run_post("startup",
                    lambda run: figures(read_cases(run / "startup.txt"), reference_v()),
                    BenchError, digits=6)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
