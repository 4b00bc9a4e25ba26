import re

import pytest

from ifdyn import netlist
from ifdyn.circuits import by_name
from ifdyn.kit import Kit
from ifdyn.studies import schematic

VDD = 1.2


def device_lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith("X"):
            name, d, g, s, b, model = line.split()[:6]
            out.append((name[1:], d, g, s, b, model))
    if not out:
        raise ValueError("no device lines")
    return out


@pytest.mark.parametrize("fanin", [4, 8, 16])
def test_netlist(fanin):
    c = by_name(f"ifdyn_ccd_or{fanin}_1")
    text = netlist.spice(c)
    pins = [f"A{i}_N" for i in range(fanin)]
    assert f".subckt {c.name} " + " ".join(["CLK", *pins, "Y", "VDD", "VSS"]) in text
    devices = device_lines(text)
    names = [d[0] for d in devices]
    assert sorted(names) == sorted(d.name for d in c.devices) and len(set(names)) == len(names)
    gated = {}
    for name, d, g, s, b, model in devices:
        gated.setdefault(g, []).append(model)
    for pin in pins:
        assert gated.get(pin) == ["sg13_lv_pmos"], pin
    assert all(pin not in (d, s) for _, d, _, s, _, _ in devices for pin in pins)


def test_every_net_of_the_first_stage_is_reached():
    c = by_name("ifdyn_ccd_or16_1")
    nets = {n for d in c.devices for n in (d.d, d.g, d.s)}
    assert {"A", "X", "N", "Y", "CLKB", "K"} <= nets


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        device_lines("* nothing\n.end\n")


def model_value(text, model, param):
    """First number of a PSP parameter of one model card in the kit's model file."""
    start = re.search(rf"^\.model\s+{model}\s", text, re.M)
    if not start:
        raise ValueError(f"no model card {model}")
    card = text[start.start():]
    m = re.search(rf"\b{param}\s*=\s*'?([0-9.eE+-]+)", card)
    if not m:
        raise ValueError(f"{param} of {model} not found")
    return float(m.group(1))


# A listed miss: with the CLK energy taken as the source's net charge (corner to corner), the schematic
# gives 3.63 fJ against this hand figure's 5.81 fJ, under its factor of 1.5. The hand figure counts the
# whole gate oxide over the whole swing, while a gate draws its channel charge only above threshold; the
# pin-capacitance comparison in tests/test_energy.py agrees within 20 %.
@pytest.mark.xfail(strict=True, reason="hand figure counts the whole oxide over the whole swing (listed miss)")
def test_clock_energy_against_hand_figure(tmp_path):
    # The CLK source charges the gates on CLK once a cycle: C VDD^2, with C the gate oxide over W L and
    # both overlaps (lov) of each CLK-gated device.
    kit_models = Kit().root / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
    text = kit_models.read_text()
    eps = 3.9 * 8.854e-12
    c = by_name("ifdyn_ccd_or16_1")
    cap = 0.0
    for d in c.devices:
        if d.g != "CLK":
            continue
        model = {"nmos": "sg13g2_lv_nmos_psp", "pmos": "sg13g2_lv_pmos_psp"}[d.kind]
        cox = eps / model_value(text, model, "toxo")
        cap += cox * d.w * 1e-9 * (d.l * 1e-9 + 2 * model_value(text, model, "lov"))
    hand = cap * VDD ** 2 * 1e15
    figures = schematic.run(c, "energy", "tt", tmp_path, wires=(0.0, 0.0))
    assert "error" not in figures, figures
    assert hand / 1.5 <= figures["e_clk_fj"][0] <= 1.5 * hand, (hand, figures)


def test_model_value_missing_fails():
    with pytest.raises(ValueError):
        model_value(".model sg13g2_lv_nmos_psp psp103va type = +1\n", "sg13g2_lv_nmos_psp", "toxo")


def test_cut_variants():
    from ifdyn.circuits import ccd
    n = ccd.circuit(16)
    assert n.device("DIODE0").s == "D0" and n.device("CUTN0").d == "D0"
    for k in range(2):
        diode, cut = n.device(f"DIODE{k}"), n.device(f"CUTN{k}")
        assert (diode.d, diode.g, diode.kind) == ("A", "A", "nmos")
        assert (cut.g, cut.s, cut.kind) == ("N", "VSS", "nmos")
    assert n.device("EVAL").s == "VDD" and not [d for d in n.devices if d.name == "CUT"]
    y = ccd.circuit(16, cut="y", diode_fingers=1)
    assert (y.device("CUT").g, y.device("CUT").d, y.device("EVAL").s) == ("Y", "X1", "X1")
    assert y.device("DIODE0").s == "VSS"
    none = ccd.circuit(16, cut="none", diode_fingers=1)
    assert not [d for d in none.devices if d.role == "cut"] and none.device("EVAL").s == "VDD"
    with pytest.raises(ValueError):
        ccd.circuit(16, cut="both")


def test_layout_draws_the_n_gated_cut_only(kit):
    from ifdyn.circuits import ccd
    from ifdyn.layout.domino import build as build_layout
    from ifdyn.template import measure_gds
    template = measure_gds(kit)
    for changes in ({"cut": "y", "diode_fingers": 1}, {"mirror_fingers": 2}):
        with pytest.raises(ValueError, match="N-gated cut"):
            build_layout(kit, template, ccd.circuit(16, **changes))
    b = build_layout(kit, template, ccd.circuit(16))
    assert b.dynamic == ("N", "N_L2") and set(b.nets) >= {"N", "N_L2", "A"}
