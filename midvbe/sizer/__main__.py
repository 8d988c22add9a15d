# ----------------------------------------------------------------------------------------------
# midvbe/sizer/__main__.py: python -m midvbe size
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import datetime
import sys
from pathlib import Path

from .. import card, model, ngspice
from ..fit import FitError, differences
from . import SizerError, core, files, loop
from .core import Design


def check_limits(d: Design) -> list[str]:
    """The sizer's own limits; each miss is a line."""
    misses = [] if d.iq_ua else ["no corner to take the supply current at"]
    for corner, current in d.iq_ua.items():
        if not current <= loop.IQ_CAP_UA:
            misses.append(f"supply current at {corner} {current:.2f} uA over {loop.IQ_CAP_UA} uA")
    if d.loop and not d.loop.pm_deg >= loop.PM_MIN_DEG:
        misses.append(f"phase margin {d.loop.pm_deg:.1f} degrees under {loop.PM_MIN_DEG}")
    if d.loop and not d.loop.slew_v_per_us >= loop.SLEW_MIN_V_PER_US:
        misses.append(f"pgate slews at {d.loop.slew_v_per_us:.3f} V/us, under"
                      f" {loop.SLEW_MIN_V_PER_US}")
    if not d.trim.covers:
        misses.append("the trim range does not cover the targets and their spread")
    return misses


def main(root: Path, i_target_ua: float | None = None, out: Path | None = None,
         check: bool = False) -> int:
    try:
        fit = model.load_fit(root / "design/fit.toml")
        design = core.size(fit, root, i_target_ua, work=root / "build/size")
        misses = check_limits(design)
        toml_text = files.sizing_toml(design, {
            "command": "python -m midvbe size" + (f" --i-ua {i_target_ua:g}"
                                                  if i_target_ua is not None else ""),
            "date": datetime.date.today().isoformat()})
        csv_text = files.predicted_csv(design)
        spice_text = files.sizing_spice(toml_text)
    except (model.ModelError, SizerError, FitError, ngspice.NgspiceError, card.CardError) as err:
        print(f"midvbe size: {err}", file=sys.stderr)
        return 1
    files.report(design)
    for miss in misses:
        print(f"midvbe size: {miss}", file=sys.stderr)
    if misses:
        return 1

    folder = out or root / "design"
    if not check:
        folder.mkdir(parents=True, exist_ok=True)
    targets = {folder / "sizing.toml": toml_text, folder / "predicted.csv": csv_text,
               folder / "sizing.spice": spice_text}
    changed = []
    for path, text in targets.items():
        old = path.read_text() if path.exists() else ""
        if not old:
            moved = ["(none)"]
        elif path.suffix == ".toml":
            moved = differences(old, text)
        elif path.suffix == ".csv":
            moved = files.csv_differences(old, text)
        else:
            moved = [] if files.spice_numbers(old) == files.spice_numbers(text) else ["numbers"]
        if moved:
            changed.append(path)
    if check:
        if changed:
            print(f"midvbe size: {', '.join(map(str, changed))} differ from this run",
                  file=sys.stderr)
            return 1
        print("design/sizing.toml and design/predicted.csv agree with this run")
        return 0
    for path in changed:
        path.write_text(targets[path])
        print(f"wrote {path}")
    for path in set(targets) - set(changed):
        print(f"{path}: unchanged (this run agrees to 6 significant digits)")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(".").resolve()))
