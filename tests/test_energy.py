"""The extracted energy study's decks and reading (ifdyn/studies/energy.py), run here on the schematic."""
import pytest

from ifdyn import netlist
from ifdyn.circuits import by_name
from ifdyn.studies import energy, schematic

VDD = 1.2


def schematic_run(c, deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(netlist.spice(c))
    body, measures = deck
    figures = schematic.ngspice(body + measures, "tt", folder, c.name)
    assert "error" not in figures, figures
    return energy.figures_once(c.name, figures)


def test_added_capacitance_against_hand_figure(tmp_path):
    # 10 fF more on Y is charged once a switching cycle: C VDD^2 = 14.4 fJ; a count of both edges, or of
    # none, is off by a factor of 2 at least.
    c = by_name("ifdyn_ccd_or16_1")
    base = schematic_run(c, energy.domino_deck(c), tmp_path / "base")
    plus = schematic_run(c, energy.domino_deck(c, 10.0), tmp_path / "plus")
    added, hand = plus["e_cycle_fj"] - base["e_cycle_fj"], 10e-15 * VDD ** 2 * 1e15
    assert hand / 1.5 <= added <= 1.5 * hand, (added, hand)
    # An idle cycle moves no input, so it costs less than a switching one; the hold leaks a little.
    assert 0 < base["e_idle_fj"] < base["e_cycle_fj"] and 0 < base["e_clk_fj"] < base["e_cycle_fj"]
    assert 0 < base["leak_nw"] < 100 and 0 < base["to_y_ns"] < 1


def test_active_low_input_starts_at_rest():
    c = by_name("ifdyn_ccd_or16_1")
    body, _ = energy.domino_deck(c)
    a0 = next(line for line in body if line.startswith("Va0_n "))
    assert a0.split("pwl(")[1].startswith("0n {vdd}")
    a1 = next(line for line in body if line.startswith("Va1_n "))
    assert a1.endswith("{vdd}")
    s = by_name("ifdyn_sfld_or16_1")
    body, _ = energy.domino_deck(s)
    assert next(line for line in body if line.startswith("Va0 ")).split("pwl(")[1].startswith("0n 0")


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(energy.EnergyError, match="no extracted netlist"):
        energy.head(tmp_path, ["ifdyn_ccd_or16_1"])


@pytest.mark.parametrize("figures", [
    {},                                                                          # garbled: no figure
    {k: [1.0] for k in energy.KEYS if k != "leak_nw"},                           # one missing
    {**{k: [1.0] for k in energy.KEYS}, "e_cycle_fj": [1.0, 2.0]},               # one repeated
])
def test_garbled_figures_fail(figures):
    with pytest.raises(energy.EnergyError):
        energy.figures_once("x", figures)


def test_failed_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(energy.schematic, "ngspice", lambda *a, **k: {"error": "ngspice exit 1"})
    (tmp_path / "ex").mkdir()
    for name in ("ifdyn_ccd_or16_1", "sg13g2_inv_1"):
        (tmp_path / "ex" / f"{name}.spice").write_text("* stand-in\n")
    with pytest.raises(energy.EnergyError, match="exit 1"):
        energy.run("x", ["ifdyn_ccd_or16_1", "sg13g2_inv_1"], energy.domino_deck(by_name("ifdyn_ccd_or16_1")),
                   tmp_path / "run", tmp_path / "ex")


def test_hand_check_limits():
    hand = energy.HAND
    assert energy.hand_agrees(hand) and energy.hand_agrees(1.5 * hand - 0.01) and energy.hand_agrees(hand / 1.5 + 0.01)
    assert not energy.hand_agrees(1.5 * hand + 0.01) and not energy.hand_agrees(hand / 1.5 - 0.01)
    assert not energy.hand_agrees(2 * hand) and not energy.hand_agrees(hand / 2)
