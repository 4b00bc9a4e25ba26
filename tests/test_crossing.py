"""The W2 crossing structures (ifdyn/crossing.py): tracks over N, the schematic's ports, the bench's wires."""
import json

import pytest

from ifdyn import crossing
from ifdyn.circuits import by_name

OR16 = by_name("ifdyn_sfld_or16_1")


@pytest.mark.parametrize("left,right,want", [
    (0, 0, [0]),                    # a track on the edge
    (100, 100, [0]),                # just inside the first wire
    (101, 319, []),                 # between two wires
    (320, 320, [420]),              # just inside the next
    (685, 10500, list(range(840, 10501, 420))),
])
def test_tracks_over_a_span(left, right, want):
    assert crossing.tracks(left, right, 420) == want


def test_schematic_adds_the_wires_as_ports_only():
    text = crossing.schematic(OR16, ["W0", "W1"])
    assert f".subckt {OR16.name}_m2 {' '.join(OR16.ports)} W0 W1" in text
    assert text.count("sg13_lv_") == len(OR16.devices) and "ifdyn/crossing.py" in text.splitlines()[0]


def test_bench_drives_every_wire_and_the_crossing_cell():
    deck = crossing.hold_bench(OR16, ["W0", "W1", "W2"]).splitlines()
    dut = next(line for line in deck if line.startswith("Xdut "))
    assert dut.endswith(f"w0 w1 w2 {OR16.name}_m2")
    wires = [line for line in deck if line.startswith("Vw")]
    assert len(wires) == 3 and all("1.05e-09 0" in line and "1.5105e-07 0" in line for line in wires)
    assert any("hold_margin_v" in line for line in deck)


def test_structure_refuses_a_missing_gds_and_a_missing_node(kit, tmp_path):
    with pytest.raises(crossing.CrossingError, match="unreadable"):
        crossing.structure(kit, OR16.name, tmp_path / "none.gds", tmp_path / "none.json")


def test_structure_refuses_a_node_off_its_metal(kit, tmp_path):
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(OR16.name)
    cell.shapes(ly.layer(*kit.layer("Metal1"))).insert(db.Box(0, 0, 1000, 200))
    cell.shapes(ly.layer(*kit.layer("prBoundary", "boundary"))).insert(db.Box(0, 0, 1000, 3780))
    ly.write(str(tmp_path / "x.gds"))
    (tmp_path / "x.json").write_text(json.dumps({"dynamic": ["N"], "nets": {"N": [500, 1000]}}))
    with pytest.raises(crossing.CrossingError, match="dynamic node N has no Metal1"):
        crossing.structure(kit, OR16.name, tmp_path / "x.gds", tmp_path / "x.json")
    (tmp_path / "x.json").write_text(json.dumps({"dynamic": [], "nets": {}}))
    with pytest.raises(crossing.CrossingError, match="no dynamic node"):
        crossing.structure(kit, OR16.name, tmp_path / "x.gds", tmp_path / "x.json")
    (tmp_path / "x.json").write_text(json.dumps({"dynamic": ["N"], "nets": {"N": [500, 100]}}))
    ly2, top, ports = crossing.structure(kit, OR16.name, tmp_path / "x.gds", tmp_path / "x.json")
    assert ports == ["W0", "W1", "W2"] and top.name == f"{OR16.name}_m2"


def test_unknown_cell_is_one_line(tmp_path, capsys):
    assert crossing.main(["ifdyn_nand_or8_1", "--out", str(tmp_path / "out")]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1 and not (tmp_path / "out").exists()


def test_tracks_follow_the_pitch():
    assert crossing.tracks(101, 379, 480) == [] and crossing.tracks(380, 380, 480) == [480]
