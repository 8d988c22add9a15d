"""python -m midvbe COMMAND: the steps of the sizing tool (only `render` is built yet)."""
import argparse
import sys
from pathlib import Path

from . import render
from .sizing import SizingError


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m midvbe")
    sub = parser.add_subparsers(dest="command", required=True)
    p = sub.add_parser("render", help="fill templates/ with design/sizing.toml")
    p.add_argument("--root", type=Path, default=Path("."))
    p.add_argument("--sizing", type=Path, default=None)
    args = parser.parse_args(argv)
    try:
        for path in render.main(args.root, args.sizing):
            print(f"wrote {path}")
    except SizingError as err:
        print(f"midvbe render: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
