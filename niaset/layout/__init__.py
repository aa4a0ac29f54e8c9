"""Layout of the comparator, drawn by Magic from a script that this package writes.

One module a step: ``floorplan`` (the table, the mirror rules and where every
block and capacitor goes), ``blocks`` (fingers, bands and rings), ``route``
(the wiring), ``draw`` (shapes and the Magic script) and ``magic`` (running it).
The device cells come from the kit's Magic device generators; nothing of the
kit's is copied.
"""
from __future__ import annotations

from pathlib import Path

from niaset.layout.blocks import normalise
from niaset.layout.draw import DONE, Drawing, draw_ring, draw_routes, place_labels, render_tcl
from niaset.layout.floorplan import MATCHED_PAIRS, Layout, compose, table_keys
from niaset.layout.geometry import LayoutError, probe_script, read_probe, save_variants
from niaset.layout.magic import TIMEOUT_S, run_magic
from niaset.layout.route import Routing, route

__all__ = ["LayoutError", "build", "write_layout", "probe_variants"]


def build(sizing, variants: dict) -> tuple[Layout, Routing, Drawing]:
    """Place, route and collect every painted shape; no tool runs here.

    The wiring is routed with every pair of ``layout.pairs`` drawn as mirror images
    first. Fixed mirrored halves leave the other nets less room, and the negotiation
    does not settle for every sizing, so where it fails the wiring is routed again with
    the matched pairs alone mirrored, and then with none; ``Routing.mirrored`` says
    which pairs the drawn wiring holds as images.
    """
    layout = compose(sizing, variants)
    plan = layout.plan
    routing = None
    failures = []
    for pairs in (layout.pairs, MATCHED_PAIRS, ()):
        try:
            routing = route(plan, mirror=layout, pairs=pairs)
            break
        except LayoutError as exc:
            failures.append(f"with {len(pairs)} pairs mirrored: {exc}")
    if routing is None:
        raise LayoutError("the wiring could not be routed:\n" + "\n".join(failures))
    drawing = Drawing()
    for block in plan.blocks:
        if block.well is not None:
            drawing.add("nwell", block.well)
        if block.ring is not None:
            draw_ring(drawing, block.ring, block.kind)
        for tie in block.ties:
            drawing.add("m1", tie)
    draw_ring(drawing, plan.outer, "n")
    draw_routes(drawing, routing)
    place_labels(drawing, plan, routing)
    return layout, routing, drawing


def _clear_views(folder: Path) -> None:
    for path in list(folder.glob("*.mag")) + list(folder.glob("*.gds")):
        path.unlink()


def probe_variants(sizing, folder: Path) -> dict:
    """Generate every device cell the floorplan needs once, and read back its shapes."""
    _, _, devices, caps = normalise(sizing)
    keys = sorted(set(table_keys(devices)) | {c.key for c in caps}, key=lambda k: (k.model, k.w, k.l))
    folder.mkdir(parents=True, exist_ok=True)
    _clear_views(folder)
    script = folder / "probe.tcl"
    script.write_text(probe_script(keys))
    run_magic(script, folder, "PROBE-DONE")
    variants = read_probe(folder, keys)
    save_variants(variants, folder / "variants.json")
    return variants


def write_layout(sizing, out_dir: Path, timeout: float = TIMEOUT_S) -> Path:
    """Draw the sizing in Magic; returns out_dir/CELL.gds."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    variants = probe_variants(sizing, out_dir / "probe")
    layout, routing, drawing = build(sizing, variants)
    plan = layout.plan
    # Magic's load would read a view left by an earlier run instead of starting afresh
    _clear_views(out_dir)
    script = out_dir / f"{plan.cell}.tcl"
    script.write_text(render_tcl(plan, drawing))
    run_magic(script, out_dir, DONE, timeout=timeout)
    gds = out_dir / f"{plan.cell}.gds"
    for path in (gds, out_dir / f"{plan.cell}.mag"):
        if not path.is_file() or path.stat().st_size == 0:
            raise LayoutError(f"Magic did not write {path}")
    (out_dir / "summary.txt").write_text(
        f"area_um2 {plan.area_um2:.1f}\nwidth_um {plan.outer.width / 1000:.3f}\n"
        f"height_um {plan.outer.height / 1000:.3f}\nrouting_passes {routing.passes}\n")
    return gds
