import os
import subprocess
import sys

import pytest

import klayout.db as db

from conftest import ROOT

CELL = "ifdyn_sfld_or8_1"


def run_build(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "ifdyn.build", *args], capture_output=True, text=True,
                          env=env, cwd=ROOT, timeout=300)


def snapshot(folder):
    return {p.relative_to(folder): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


def test_lef_error_is_one_line_and_writes_nothing(kit, tmp_path):
    # Fresh GDS
    out = tmp_path / "out"
    done = run_build("gds", CELL, "--out", str(out))
    assert done.returncode == 0, done.stderr
    gds = out / "gds" / f"{CELL}.gds"
    assert gds.is_file() and (out / "gds" / f"{CELL}.json").is_file()

    # Pin label off its metal
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(CELL)
    assert cell is not None
    m1 = db.Region(cell.begin_shapes_rec(ly.find_layer(*kit.layer("Metal1"))))
    texts = [s for s in cell.shapes(ly.find_layer(*kit.layer("Metal1", "text"))).each()
             if s.is_text() and s.text_string == "Y"]
    assert len(texts) == 1
    spot = db.Point(-2000, texts[0].text.trans.disp.y)
    assert m1.interacting(db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))).is_empty()
    texts[0].text = db.Text("Y", db.Trans(db.Vector(spot.x, spot.y)))
    ly.write(str(gds))
    before = snapshot(out)

    # LEF build
    done = run_build("lef", CELL, "--out", str(out))
    assert done.returncode == 2, done.stderr
    assert "Traceback" not in done.stderr
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ifdyn.build: ") and "Y" in lines[0], done.stderr
    assert not (out / "lef").exists()
    assert snapshot(out) == before


def test_garbled_gds_is_one_line(tmp_path):
    out = tmp_path / "out"
    done = run_build("gds", CELL, "--out", str(out))
    assert done.returncode == 0, done.stderr
    gds = out / "gds" / f"{CELL}.gds"
    gds.write_bytes(gds.read_bytes()[:100])
    before = snapshot(out)

    done = run_build("lef", CELL, "--out", str(out))
    assert done.returncode == 2, done.stderr
    assert "Traceback" not in done.stderr
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and "unreadable" in lines[0], done.stderr
    assert snapshot(out) == before


def test_layout_refusal_fails_plainly(tmp_path):
    # The CCD layout draws an even fan-in only (A would end the legs' strip): one line, exit 2, no file.
    done = run_build("gds", "ifdyn_ccd_or5_1", "--out", str(tmp_path))
    assert done.returncode == 2
    assert done.stderr.strip().count("\n") == 0 and "odd fan-in" in done.stderr
    assert not list(tmp_path.rglob("*.gds"))


def test_family_without_layout_is_refused(kit):
    from dataclasses import replace
    from ifdyn.circuits import by_name
    from ifdyn.layout.domino import build as build_layout
    from ifdyn.template import measure_gds
    c = replace(by_name("ifdyn_sfld_or4_1"), family="nofamily")
    with pytest.raises(ValueError, match="no layout generator"):
        build_layout(kit, measure_gds(kit), c)


def test_verilog_without_liberty_fails_plainly(tmp_path):
    done = run_build("verilog", CELL, "--out", str(tmp_path), "--liberty", str(tmp_path / "none.lib"))
    assert done.returncode == 2 and done.stderr.strip().count("\n") == 0 and "none.lib missing" in done.stderr
    assert not list(tmp_path.rglob("*.v"))
