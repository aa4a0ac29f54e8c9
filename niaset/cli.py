from __future__ import annotations

import argparse
import importlib
import shlex
import sys
from pathlib import Path
from typing import Sequence

from niaset import NiasetError, __version__
from niaset.netlist import write_netlist
from niaset.sizing import Sizing, SizingError, load_sizing

PROG = "niaset"


# The version that each command builds when no sizing is given.
DEFAULT_VERSION = {"netlist": 1, "layout": 1}


def default_sizing(cell: str, command: str) -> str:
    return f"designs/{cell}_v{DEFAULT_VERSION[command]}.json"


def default_netlist(cell: str) -> str:
    return f"cells/{cell}.spice"


def default_layout_dir(cell: str) -> str:
    return f"build/{cell}"


class _Parser(argparse.ArgumentParser):
    """argparse, but a usage error exits 1 like every other error."""

    def error(self, message: str):  # type: ignore[override]
        self.print_usage(sys.stderr)
        self.exit(1, f"{PROG}: error: {message}\n")


def build_parser() -> argparse.ArgumentParser:
    parser = _Parser(prog=PROG, description="Sizing, netlist and layout of matched comparators on SKY130.")
    parser.add_argument("--version", action="version", version=f"{PROG} {__version__}")
    sub = parser.add_subparsers(dest="command", metavar="COMMAND", parser_class=_Parser)
    sub.required = True

    p = sub.add_parser("netlist", help="write the cell as one ngspice subcircuit")
    p.add_argument("cell", help="cell name, e.g. comparator")
    p.add_argument("--sizing", help="sizing file (default designs/CELL_v1.json)")
    p.add_argument("--out", help="netlist to write (default cells/CELL.spice)")
    p.set_defaults(func=cmd_netlist)

    p = sub.add_parser("layout", help="check the sizing and write the cell's layout")
    p.add_argument("cell", help="cell name, e.g. comparator")
    p.add_argument("--sizing", help="sizing file (default designs/CELL_v1.json)")
    p.add_argument("--out", help="output folder (default build/CELL)")
    p.set_defaults(func=cmd_layout)

    p = sub.add_parser("views", help="write the cell's hand-over views (LEF) from its layout")
    p.add_argument("cell", help="cell name, e.g. comparator")
    p.add_argument("--layout", help="folder that 'niaset layout' wrote (default build/CELL)")
    p.add_argument("--out", help="output folder (default build/views)")
    p.set_defaults(func=cmd_views)
    return parser


def _load(args: argparse.Namespace) -> tuple[Sizing, str]:
    source = args.sizing if args.sizing is not None else default_sizing(args.cell, args.command)
    sizing = load_sizing(source)
    if sizing.cell != args.cell:
        raise SizingError(
            f"{source}: the file sizes cell {sizing.cell!r}, not {args.cell!r}"
        )
    return sizing, source


def _command_line(args: argparse.Namespace) -> str:
    words = [PROG, args.command, args.cell]
    if args.sizing is not None:
        words += ["--sizing", args.sizing]
    if args.out is not None:
        words += ["--out", args.out]
    return shlex.join(words)


def cmd_netlist(args: argparse.Namespace) -> int:
    sizing, source = _load(args)
    out = args.out if args.out is not None else default_netlist(args.cell)
    write_netlist(sizing, out, command=_command_line(args), source=source)
    print(f"{PROG}: wrote {out}")
    return 0


def cmd_layout(args: argparse.Namespace) -> int:
    sizing, _source = _load(args)
    out = Path(args.out if args.out is not None else default_layout_dir(args.cell))
    # Looked up at run time, so that the tests can put a stub generator in its place.
    layout = importlib.import_module("niaset.layout")
    layout.write_layout(sizing, out)
    print(f"{PROG}: wrote layout of {sizing.cell} to {out}")
    return 0


def cmd_views(args: argparse.Namespace) -> int:
    from niaset.views import write_lef

    layout_dir = Path(args.layout if args.layout is not None else default_layout_dir(args.cell))
    out = Path(args.out if args.out is not None else "build/views")
    lef = write_lef(args.cell, layout_dir, out)
    print(f"{PROG}: wrote {lef}")
    return 0


def main(argv: Sequence[str] | None = None) -> int:
    parser = build_parser()
    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except NiasetError as exc:
        print(f"{PROG}: error: {exc}", file=sys.stderr)
        return 1
    except OSError as exc:
        print(f"{PROG}: error: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":  # pragma: no cover
    sys.exit(main())
