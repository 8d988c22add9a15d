# ----------------------------------------------------------------------------------------------
# midvbe/stats.py: yield, worst case and spread of mismatch samples
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import math
import re
from pathlib import Path

Z95 = 1.959963984540054     # two-sided 95 %
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class StatsError(Exception):
    pass


def yield_of(flags: list[float]) -> float:
    """Mean of 0/1 figures (in_window); any other value is an error, never a partial pass."""
    if not flags:
        raise StatsError("no samples")
    for k, flag in enumerate(flags, start=1):
        if flag not in (0.0, 1.0):
            raise StatsError(f"sample {k}: {flag} is not 0 or 1")
    return sum(flags) / len(flags)


def wilson(passed: int, count: int, z: float = Z95) -> tuple[float, float]:
    """Wilson score interval of a yield of passed out of count."""
    if count <= 0 or not 0 <= passed <= count:
        raise StatsError(f"{passed} of {count} is no yield")
    p = passed / count
    scale = 1 + z * z / count
    centre = (p + z * z / (2 * count)) / scale
    half = z / scale * math.sqrt(p * (1 - p) / count + z * z / (4 * count * count))
    return max(0.0, centre - half), min(1.0, centre + half)


def worst(values: list[float], sense: str) -> tuple[float, int]:
    """The greatest (sense "max") or least ("min") value and its sample number, from 1."""
    if not values:
        raise StatsError("no samples")
    pick = {"max": max, "min": min}.get(sense)
    if pick is None:
        raise StatsError(f"sense {sense!r} is neither max nor min")
    value = pick(values)
    return value, values.index(value) + 1


def sigma(values: list[float]) -> float:
    """Sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise StatsError(f"{len(values)} samples give no spread")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def figure_of(log: Path, name: str) -> float:
    """The one `name = value` line of a run's log."""
    try:
        text = Path(log).read_text()
    except OSError as failure:
        raise StatsError(f"{log}: {failure.strerror}") from None
    found = [match[2] for line in text.splitlines()
             if (match := FIGURE.match(line)) and match[1] == name]
    if len(found) != 1:
        raise StatsError(f"{log}: {name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise StatsError(f"{log}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise StatsError(f"{log}: {name} is {value}")
    return value


def samples(spec_dir: Path, bench: str, name: str, count: int, corner: str = "tt",
            log: str = "run.log") -> list[float]:
    """NAME from each of samples 1..count of a signoff run, read from the run folders that it
    leaves (spec/BENCH/CORNER_sample_K/LOG: run.log for what the deck prints, post.log for its
    post script). A missing sample is an error."""
    return [figure_of(Path(spec_dir) / bench / f"{corner}_sample_{k}" / log, name)
            for k in range(1, count + 1)]
