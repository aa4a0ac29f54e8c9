from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from niaset import NiasetError

KIT = "sky130A"
MODEL_PREFIX = "sky130_fd_pr__"
UM = "um"


class KitError(NiasetError):
    """The kit cannot be found on this machine."""


SIZE_TOLERANCE = 1e-6  # um, for comparing a size with a listed bin


@dataclass(frozen=True)
class FetLimits:
    min_w: float  # um, per finger
    min_l: float  # um
    body: str  # "pwell", "nwell" or "substrate"
    bins: tuple[tuple[float, float], ...] = ()  # (w, l) in um; empty for any size

    def bin_of(self, w: float, l: float) -> tuple[float, float] | None:  # noqa: E741
        """The listed size that (w, l) stands for, (w, l) itself where any size goes, else None."""
        if not self.bins:
            return (w, l)
        return next(
            ((bin_w, bin_l) for bin_w, bin_l in self.bins
             if abs(w - bin_w) <= SIZE_TOLERANCE and abs(l - bin_l) <= SIZE_TOLERANCE),
            None,
        )

    def on_bin(self, w: float, l: float) -> bool:  # noqa: E741
        """True if the kit has a model at this size."""
        return self.bin_of(w, l) is not None


@dataclass(frozen=True)
class CapLimits:
    min_w: float  # um
    min_l: float  # um


# The kit's corner files for the native device list these nine bins and no
# others. Ordered by l, then w, as the error message shows them.
NATIVE_BINS: tuple[tuple[float, float], ...] = (
    (0.42, 0.5), (0.7, 0.5), (1.0, 0.5), (4.0, 0.5), (10.0, 0.5),
    (0.42, 0.6), (0.7, 0.6), (1.0, 0.6),
    (0.42, 0.8),
)

FETS: dict[str, FetLimits] = {
    "nfet_01v8": FetLimits(min_w=0.42, min_l=0.15, body="pwell"),
    "pfet_01v8": FetLimits(min_w=0.42, min_l=0.15, body="nwell"),
    "nfet_01v8_lvt": FetLimits(min_w=0.42, min_l=0.15, body="pwell"),
    "pfet_01v8_lvt": FetLimits(min_w=0.42, min_l=0.35, body="nwell"),
    "nfet_03v3_nvt": FetLimits(min_w=0.42, min_l=0.5, body="substrate", bins=NATIVE_BINS),
}

# RAILS
SUBSTRATE_NET = "VSS"
NWELL_NET = "VDD"
WELL_KINDS = ("pwell", "nwell")

CAPS: dict[str, CapLimits] = {
    "cap_mim_m3_1": CapLimits(min_w=2.0, min_l=2.0),
}

MODELS = tuple(FETS) + tuple(CAPS)


def kit_model(model: str) -> str:
    """The kit's subcircuit name for a short model name."""
    return MODEL_PREFIX + model


def kit_root(kit: str = KIT) -> Path:
    """The kit folder, $PDK_ROOT/<kit>; a KitError if it cannot be found."""
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError(
            f"PDK_ROOT is not set; set it to the folder that holds {kit}/ (e.g. /opt/pdk)"
        )
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit folder {root} not found (PDK_ROOT={pdk_root})")
    return root


def spice_lib(kit: str = KIT) -> Path:
    """The kit's combined ngspice model library (use with a corner, e.g. tt_mm)."""
    lib = kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise KitError(f"kit model library {lib} not found")
    return lib
