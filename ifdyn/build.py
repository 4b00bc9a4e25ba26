"""Build a cell's views: python -m ifdyn.build VIEW[,VIEW] [--out DIR] CELL ...

Views: gds (DIR/gds/CELL.gds and CELL.json, the internal nets the LEF writer needs), lef (DIR/lef),
spice, cdl, verilog (DIR/cells). Every file is computed before any is written, and each is written to a
temporary name and renamed, so a missing kit, layer or rule leaves nothing half-written.
"""
import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

from . import netlist
from .circuits import by_name
from .kit import Kit, KitError

VIEWS = ("gds", "lef", "spice", "cdl", "verilog")


def _write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(fd, "wb") as f:
            f.write(data if isinstance(data, bytes) else data.encode())
        os.replace(tmp, path)
    except BaseException:
        os.unlink(tmp)
        raise


def build(cells, views, out, kit_name="ihp-sg13g2", liberty="lib/ifdyn_tt.lib"):
    kit = Kit(kit_name)
    liberty_text = None
    if "verilog" in views:
        if not Path(liberty).is_file():
            raise FileNotFoundError(f"{liberty} missing: the Verilog view takes its delays from it (make lib)")
        liberty_text = Path(liberty).read_text()
    out = Path(out)
    files = {}
    template = None
    if {"gds", "lef"} & set(views):
        from .template import measure_gds
        template = measure_gds(kit)
    with tempfile.TemporaryDirectory() as tmp:
        tmp = Path(tmp)
        for name in cells:
            c = by_name(name)
            if "spice" in views:
                files[out / "cells" / f"{name}.spice"] = netlist.spice(c)
            if "cdl" in views:
                files[out / "cells" / f"{name}.cdl"] = netlist.cdl(c)
            if "verilog" in views:
                files[out / "cells" / f"{name}.v"] = netlist.verilog(c, liberty_text)
            if "gds" in views:
                from .layout.domino import build as build_layout
                b = build_layout(kit, template, c)
                b.layout.write(str(tmp / f"{name}.gds"))
                (tmp / f"{name}.json").write_text(json.dumps(
                    {"cell": name, "width_nm": b.width, "nets": b.nets, "dynamic": list(b.dynamic)}, indent=1) + "\n")
                for ext in ("gds", "json"):
                    files[out / "gds" / f"{name}.{ext}"] = (tmp / f"{name}.{ext}").read_bytes()
            if "lef" in views:
                from .layout.lef import lef_text
                src = tmp if "gds" in views else out / "gds"
                gds = src / f"{name}.gds"
                if not gds.is_file():
                    raise FileNotFoundError(f"{gds} missing: build the gds view first")
                files[out / "lef" / f"{name}.lef"] = lef_text(kit, template, c, gds, src / f"{name}.json")
    # Every file is computed before any is written.
    for path, data in files.items():
        _write(path, data)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("views")
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--out", default="build")
    ap.add_argument("--kit", default="ihp-sg13g2")
    ap.add_argument("--liberty", default="lib/ifdyn_tt.lib")
    a = ap.parse_args(argv)
    views = a.views.split(",")
    bad = [v for v in views if v not in VIEWS]
    if bad:
        ap.error(f"unknown view {bad}; views are {', '.join(VIEWS)}")
    if {"gds", "lef"} & set(views):
        try:
            import klayout.db
        except ImportError:
            print(f"ifdyn.build: {sys.executable} has no klayout module: set PY (or PYTHON_EXE) to a Python "
                  "that has it", file=sys.stderr)
            return 2
    from .char.liberty import LibertyError
    errors = (KitError, ValueError, FileNotFoundError, LibertyError)
    if "lef" in views:
        from .layout.lef import LefError
        errors += (LefError,)
    try:
        build(a.cells, views, a.out, a.kit, a.liberty)
    except errors as e:
        print(f"ifdyn.build: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
