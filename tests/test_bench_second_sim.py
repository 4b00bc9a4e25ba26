"""The noise figure of the bench against a second simulation of another kind: a DC sweep of the input
level on the same schematic, read where Y crosses 10 % of VDD."""
from ifdyn.benches import noise_bench
from ifdyn.circuits import by_name
from conftest import ROOT
from test_benches import run

CELL = "ifdyn_sfld_or8_1"
TOLERANCE = 0.10


def dc_deck(c):
    ins = " ".join("level" for _ in c.inputs)
    return "\n".join([
        f"* {c.name}: DC input level at which Y reaches 10 % of VDD",
        "Vdd vdd 0 {vdd}",
        "Vclk clk 0 {vdd}",
        "Vlevel level 0 0",
        f"Xdut clk {ins} y vdd 0 {c.name}",
        *[f"Xload{k} load{k} y vdd 0 sg13g2_inv_1" for k in range(4)],
        # Start on the held branch: N high, kept by the keeper.
        ".nodeset v(xdut.n)={vdd} v(y)=0",
        ".control",
        "dc vlevel 0 0.6 1m",
        "meas dc level_dc when v(y)=0.12 rise=1",
        'echo "level_dc_v = $&level_dc"',
        ".endc", ".end", ""])


def test_noise_level_matches_dc_sweep(tmp_path):
    c = by_name(CELL)
    schematic = (ROOT / "cells" / f"{CELL}.spice").read_text()
    bench = run(tmp_path / "bench", schematic, noise_bench(c), {"noise_v": 1})["noise_v"][0]
    dc = run(tmp_path / "dc", schematic, dc_deck(c), {"level_dc_v": 1})["level_dc_v"][0]
    assert 0.2 < dc < 0.6
    assert abs(bench - dc) <= TOLERANCE * dc, (bench, dc)
