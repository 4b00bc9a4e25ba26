"""The kit's ngspice set-up that every project run shares: corners, model lines and a run folder's
.spiceinit (one thread, the PSP models compiled for OSDI)."""
import os
from pathlib import Path

from .kit import KitError

CORNERS = {
    "tt": ("mos_tt", 1.2, 25),
    "ss": ("mos_ss", 1.08, 125),
    "ss_cold": ("mos_ss", 1.08, -40),
    "fs": ("mos_fs", 1.32, 125),
}


def _kit_ngspice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise KitError(f"kit folder missing: {path}")
    return path


def models(corner):
    lib, vdd, temp = CORNERS[corner]
    return [f".lib {_kit_ngspice() / 'models'}/cornerMOSlv.lib {lib}", f".temp {temp}", f".param vdd={vdd}"]


def spiceinit(folder):
    osdi = _kit_ngspice() / "osdi"
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
