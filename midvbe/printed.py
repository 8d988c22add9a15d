# ----------------------------------------------------------------------------------------------
# midvbe/printed.py: reader of ngspice's print lines
# ----------------------------------------------------------------------------------------------
# Standard library only: the benches' post scripts run it under the system python3.
from __future__ import annotations

import math
import os
import sys
from collections.abc import Callable
from pathlib import Path


def read_groups(path: Path, fields: tuple[str, ...], error: type[Exception]) -> list[dict[str, float]]:
    """The lines that `print NAME ... >> FILE` leaves, NAME = VALUE, in groups of fields in
    their order, one dict a group. A missing file, a short group, a name out of place or a value
    that is not a finite number raises error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"{path}: {failure.strerror}") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or len(lines) % len(fields):
        raise error(f"{path}: {len(lines)} lines, not groups of {len(fields)}")
    groups: list[dict[str, float]] = []
    for number, line in enumerate(lines, start=1):
        want = fields[(number - 1) % len(fields)]
        name, equals, value = line.partition("=")
        if not equals or name.strip() != want:
            raise error(f"{path}: line {number} is not {want} = VALUE: {line.strip()}")
        try:
            number_value = float(value)
        except ValueError:
            raise error(f"{path}: line {number}: {value.strip()} is not a number") from None
        if not math.isfinite(number_value):
            raise error(f"{path}: line {number}: {want} is {number_value}")
        if want == fields[0]:
            groups.append({})
        groups[-1][want] = number_value
    return groups


def run_post(bench: str, compute: Callable[[Path], dict[str, float]], error: type[Exception],
             digits: int = 7) -> int:
    """A post script as signoff runs it: compute takes the run's folder (SIGNOFF_DIR) and gives
    the figures, printed NAME = VALUE. An error, or no SIGNOFF_DIR, prints one line on stderr,
    no figure, and returns 1."""
    run = os.environ.get("SIGNOFF_DIR")
    try:
        if not run:
            raise error("SIGNOFF_DIR is not set")
        values = compute(Path(run))
    except error as failure:
        print(f"{bench}: {failure}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.{digits}g}")
    return 0
