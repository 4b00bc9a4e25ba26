"""Kit look-ups, and bad kits: each must stop with a message naming what is missing."""
import json
import os
import subprocess
import sys

import pytest

from ifdyn.kit import Kit, KitError
from conftest import ROOT, fake_kit


def test_rule_and_layer_lookup(kit):
    # Gat.a is 0.13 um in the SG13G2 layout rules (section Gat); Metal1 drawing and pin differ.
    assert kit.rule("Gat.a") == pytest.approx(0.13)
    assert kit.layer("Metal1") != kit.layer("Metal1", "pin")


def test_wrong_kit_name():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit("nokit")


def test_missing_kit_root(tmp_path):
    with pytest.raises(KitError, match="kit folder missing"):
        Kit(root=str(tmp_path))


def test_garbled_layer_map(tmp_path):
    k = Kit(root=str(fake_kit(tmp_path, {"lyp": "<layer-properties> no layers"})))
    with pytest.raises(KitError, match="garbled"):
        k.layer("Metal1")


def test_missing_layer_name(tmp_path, kit):
    text = kit.path("lyp").read_text().replace("<name>Metal1.drawing</name>", "<name>MetalX.drawing</name>")
    k = Kit(root=str(fake_kit(tmp_path, {"lyp": text})))
    with pytest.raises(KitError, match=r"layer Metal1\.drawing missing"):
        k.layer("Metal1")


def test_missing_rule(tmp_path, kit):
    data = json.loads(kit.path("rules").read_text())
    del data["drc_rules"]["Gat_a"]
    k = Kit(root=str(fake_kit(tmp_path, {"rules": json.dumps(data)})))
    with pytest.raises(KitError, match=r"rule Gat\.a missing"):
        k.rule("Gat.a")


def test_garbled_rules(tmp_path):
    k = Kit(root=str(fake_kit(tmp_path, {"rules": "{not json"})))
    with pytest.raises(KitError, match="garbled"):
        k.rule("Gat.a")


def _build(tmp_path, pdk, *extra):
    out = tmp_path / "out"
    (out / "cells").mkdir(parents=True)
    old = out / "cells" / "ifdyn_sfld_or8_1.spice"
    old.write_text("old\n")
    env = dict(os.environ, PDK_ROOT=str(pdk), PYTHONPATH=str(ROOT))
    p = subprocess.run([sys.executable, "-m", "ifdyn.build", "gds,lef,spice,cdl,verilog", "ifdyn_sfld_or8_1",
                        "--out", str(out), *extra], env=env, capture_output=True, text=True)
    files = sorted(str(f.relative_to(out)) for f in out.rglob("*") if f.is_file())
    return p, files, old.read_text()


@pytest.mark.parametrize("case,needle", [("rule", "rule Cnt.b missing"), ("layer", "layer GatPoly.drawing missing"),
                                         ("file", "kit file missing")])
def test_generator_stops_and_writes_nothing(tmp_path, kit, case, needle):
    if case == "rule":
        data = json.loads(kit.path("rules").read_text())
        del data["drc_rules"]["Cnt_b"]
        pdk = fake_kit(tmp_path, {"rules": json.dumps(data)})
    elif case == "layer":
        pdk = fake_kit(tmp_path, {"lyp": kit.path("lyp").read_text().replace("<name>GatPoly.drawing<", "<name>X.drawing<")})
    else:
        pdk = fake_kit(tmp_path, {"stdcell_gds": None})
    p, files, old = _build(tmp_path, pdk)
    assert p.returncode == 2 and needle in p.stderr
    assert files == ["cells/ifdyn_sfld_or8_1.spice"] and old == "old\n"


def test_generator_wrong_kit_name(tmp_path):
    p, files, old = _build(tmp_path, os.environ["PDK_ROOT"], "--kit", "nokit")
    assert p.returncode == 2 and "unknown kit 'nokit'" in p.stderr
    assert files == ["cells/ifdyn_sfld_or8_1.spice"]


def test_metal_pitch_from_the_tech_lef(kit):
    assert kit.pitch_nm("Metal2") == 480


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("LAYER Metal2", "LAYER MetalX").replace("END Metal2", "END MetalX"), "missing"),
    (lambda t: t.replace("PITCH\t\t0.48 ;", "PITCH ;"), "no PITCH")])
def test_garbled_tech_lef_fails(tmp_path, kit, edit, message):
    text = kit.path("tech_lef").read_text()
    edited = edit(text)
    assert edited != text
    k = Kit(root=str(fake_kit(tmp_path, {"tech_lef": edited})))
    with pytest.raises(KitError, match=message):
        k.pitch_nm("Metal2")
