# ----------------------------------------------------------------------------------------------
# midvbe/__main__.py: python -m midvbe fit | size | render | target | spread | mc
# ----------------------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from . import render
from .sizing import SizingError


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m midvbe")
    sub = parser.add_subparsers(dest="command", required=True)
    p = sub.add_parser("fit", help="device fit from ngspice sweeps into design/fit.toml")
    p.add_argument("--root", type=Path, default=Path("."))
    p.add_argument("--out", type=Path, default=None, help="write here, not design/fit.toml")
    p.add_argument("--check", action="store_true",
                   help="compare with design/fit.toml and write nothing")
    p = sub.add_parser("size", help="size the core from design/fit.toml into design/sizing.toml")
    p.add_argument("--root", type=Path, default=Path("."))
    p.add_argument("--i-ua", type=float, default=None, help="branch current to size around")
    p.add_argument("--out", type=Path, default=None,
                   help="write sizing.toml and predicted.csv here, not into design/")
    p.add_argument("--check", action="store_true",
                   help="compare with design/ and write nothing")
    p = sub.add_parser("render", help="fill templates/ with design/sizing.toml")
    p.add_argument("--root", type=Path, default=Path("."))
    p.add_argument("--sizing", type=Path, default=None)
    p = sub.add_parser("target", help="trim target of midvbe_bgr into design/trim_target.spice")
    p.add_argument("--root", type=Path, default=Path("."))
    p.add_argument("--check", action="store_true",
                   help="compare with design/trim_target.spice and write nothing")
    p = sub.add_parser("spread", help="the untrimmed VREF's spread into design/trim_spread.toml,"
                                      " from the runs of make spread")
    p.add_argument("--root", type=Path, default=Path("."))
    p.add_argument("--samples", type=int, required=True, help="mismatch samples of the mc run")
    p = sub.add_parser("mc", help="doc/reports/mc500.md from the runs of make mc")
    p.add_argument("--root", type=Path, default=Path("."))
    p.add_argument("--samples", type=int, required=True, help="mismatch samples of the run")
    args = parser.parse_args(argv)

    if args.command == "fit":
        # numpy, scipy and spicelib live in the virtualenv; render needs none of them
        from . import fit
        return fit.main(args.root.resolve(), args.out, args.check)

    if args.command == "size":
        from .sizer.__main__ import main as size
        return size(args.root.resolve(), args.i_ua, args.out, args.check)

    if args.command == "mc":
        from . import mc
        return mc.main(args.root.resolve(), args.samples)

    if args.command == "spread":
        from . import spread
        return spread.main(args.root.resolve(), args.samples)

    if args.command == "target":
        from . import target
        return target.main(args.root.resolve(), args.check)

    try:
        for path in render.main(args.root, args.sizing):
            print(f"wrote {path}")
    except SizingError as err:
        print(f"midvbe render: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
