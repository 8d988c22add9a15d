# ----------------------------------------------------------------------------------------------
# benches/powerup.py: VREF's error when READY rises
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import sys
from pathlib import Path

# the project's root, for the reader of print lines that midvbe/printed.py holds
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from midvbe.printed import read_groups, run_post  # noqa: E402

REGULATES_V = 1e-3              # |va - vb| of the settled op, or the run is refused
FIELDS = ("ready_us", "pd_fall_us", "code_ready", "target_code", "vref_ready_v",
          "vref_settled_v", "va_vb_v", "tail_vsd_v")


class BenchError(Exception):
    """The powerup file is missing or garbled, or the sequence it records is wrong."""


def read_run(path: Path) -> dict[str, float]:
    """The deck's one group of print lines, checked for the sequencer's order and code."""
    groups = read_groups(path, FIELDS, BenchError)
    if len(groups) != 1:
        raise BenchError(f"{len(groups)} groups of print lines, not 1")
    run = groups[0]
    if not 0 < run["pd_fall_us"] < run["ready_us"]:
        raise BenchError(f"PD falls at {run['pd_fall_us']:g} us and READY rises at"
                         f" {run['ready_us']:g} us after the ramp: not in that order")
    if run["code_ready"] != run["target_code"]:
        raise BenchError(f"code {run['code_ready']:g} on T0..T4 at READY, not the target"
                         f" code {run['target_code']:g}")
    if abs(run["va_vb_v"]) > REGULATES_V:
        raise BenchError(f"the settled op does not regulate (va - vb ="
                         f" {run['va_vb_v'] * 1e3:.4g} mV)")
    if run["vref_settled_v"] <= 0:
        raise BenchError(f"the settled VREF is {run['vref_settled_v']:g} V")
    return run


def figures(run: dict[str, float]) -> dict[str, float]:
    error = abs(run["vref_ready_v"] - run["vref_settled_v"]) / run["vref_settled_v"]
    return {"vref_at_ready_err_pct": error * 100,
            "ready_us": run["ready_us"],
            "pd_fall_us": run["pd_fall_us"],
            "vref_ready_v": run["vref_ready_v"],
            "vref_settled_v": run["vref_settled_v"],
            "va_vb_mv": run["va_vb_v"] * 1e3,
            "tail_vsd_v": run["tail_vsd_v"]}


def main(argv: list[str]) -> int:
    return run_post("powerup", lambda run: figures(read_run(run / "powerup.txt")), BenchError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
