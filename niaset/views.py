"""Hand-over views of a drawn cell: the LEF abstract, written by Magic from the layout."""
from __future__ import annotations

from pathlib import Path

from niaset.layout.geometry import LayoutError
from niaset.layout.magic import run_magic
from niaset.pins import check_lef

DONE = "VIEWS-DONE"


def lef_script(cell: str, lef: Path) -> str:
    # -hide covers everything but the pins with obstructions; each pin is the metal3 wire under
    # its port label, which runs out to the cell edge
    return "\n".join(["drc off", f"load {cell} -silent", "select top cell",
                      f"lef write {lef} -hide", f"puts stdout {DONE}", "quit -noprompt"]) + "\n"


def write_lef(cell: str, layout_dir: Path, out_dir: Path) -> Path:
    """Write out_dir/CELL.lef from layout_dir/CELL.mag, which 'niaset layout' wrote."""
    layout_dir, out_dir = Path(layout_dir).resolve(), Path(out_dir).resolve()
    mag = layout_dir / f"{cell}.mag"
    if not mag.is_file():
        raise LayoutError(f"no layout {mag}; run 'niaset layout {cell}' first")
    out_dir.mkdir(parents=True, exist_ok=True)
    lef = out_dir / f"{cell}.lef"
    if lef.exists():
        lef.unlink()
    script = layout_dir / f"{cell}_lef.tcl"
    script.write_text(lef_script(cell, lef))
    run_magic(script, layout_dir, DONE)
    if not lef.is_file() or "MACRO " + cell not in lef.read_text():
        raise LayoutError(f"Magic wrote no LEF macro {cell} to {lef}")
    problems = [f"{report.pin}: {problem}" for report in check_lef(lef, cell) for problem in report.problems]
    if problems:
        raise LayoutError(f"{lef} has pins that a router cannot use:\n" + "\n".join(problems))
    return lef
