"""The characteriser's counting, reading and worst-of choices (ifdyn/char), with ngspice stood in where
the figures do not matter, and one real run of a garbled deck."""
import re

import pytest

from ifdyn.char import core, liberty
from ifdyn.circuits import by_name

CELL = "ifdyn_sfld_or8_1"
N = len(core.SLEWS_NS) * len(core.LOADS_PF)


def fake_ngspice(lines, folder):
    """What each deck prints when every point and state gives a value."""
    title = lines[0]
    if "leakage" in title:
        return "\n".join(f"leak {k} 100.0" for k in range(3)) + "\n"
    if "capacitance" in title:
        return "cap 1.5\n"
    width = 6 if "CLK to Y" in title else 2
    return "".join(f"point {i} {j} " + " ".join(["1e-10"] * width) + "\n"
                   for i in range(len(core.SLEWS_NS)) for j in range(len(core.LOADS_PF)))


def test_budget_counts_every_run_and_one_less_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(core, "ngspice", fake_ngspice)
    monkeypatch.setattr(core, "head", lambda corner, netlist: [])
    c = by_name(CELL)
    fig = core.characterise(c, "tt", tmp_path / "x.spice", tmp_path)
    assert fig["runs"] == core.budget_for(c) == 2 * N + 3 + len(c.inputs) + 1
    with pytest.raises(core.CharError, match="past the budget"):
        core.characterise(c, "tt", tmp_path / "x.spice", tmp_path, core.Budget(core.budget_for(c) - 1))


def test_budget_limit_exact():
    b = core.Budget(10)
    b.take(10, "all")
    with pytest.raises(core.CharError):
        b.take(1, "one more")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(core.CharError, match="no extracted netlist"):
        core.head("tt", tmp_path / "none.spice")


def points_text(skip=None, extra=""):
    lines = [f"point {i} {j} 1e-10 2e-11" for i in range(5) for j in range(5) if (i, j) != skip]
    return "\n".join(lines) + "\n" + extra


@pytest.mark.parametrize("text,needle", [
    (points_text(skip=(2, 3)), "without a value"),
    (points_text(extra="point 0 0 1e-10 2e-11\n"), "repeated"),
    (points_text(skip=(1, 1), extra="point 1 1 1e-10\n"), "repeated or with 1"),
    ("garbled\n", "without a value"),
])
def test_garbled_or_missing_points_fail(text, needle):
    with pytest.raises(core.CharError, match=needle):
        core.read_points(text, 2, "here")


def test_points_read():
    pts = core.read_points(points_text(), 2, "here")
    assert core.grid(pts, 0)[4][4] == pytest.approx(0.1) and core.grid(pts, 1)[0][0] == pytest.approx(0.02)


def test_garbled_deck_through_ngspice_fails(tmp_path):
    # A deck whose measures find nothing (Y is not in it): every point prints no value.
    lines = ["* garbled", "V1 a 0 1", "R1 a 0 1k", ".tran 1p 10p", *core._loop(
        ["meas tran d trig v(a) val=0.5 rise=1 targ v(y) val=0.5 rise=1"], 'echo "point $&i $&j $&d $&d"')]
    with pytest.raises(core.CharError):
        core.read_points(core.ngspice(lines, tmp_path), 2, "garbled")


def test_failed_ngspice_fails(tmp_path):
    with pytest.raises(core.CharError, match="exit"):
        core.ngspice(["* no such model", "M1 d g 0 0 nosuchmodel", ".op", ".end"], tmp_path)


def test_worst_is_elementwise_in_either_order():
    a = [[1.0, 5.0], [3.0, 2.0]]
    b = [[2.0, 4.0], [3.5, 1.0]]
    want = [[2.0, 5.0], [3.5, 2.0]]
    assert core.worst([a, b]) == want and core.worst([b, a]) == want
    with pytest.raises(core.CharError):
        core.worst([])


def test_named_values_each_once():
    assert core.read_named("leak 0 1\nleak 1 2\nleak 2 3\n", "leak", 3, "x") == [1, 2, 3]
    for text in ("leak 0 1\nleak 2 3\n", "leak 0 1\nleak 1 x\nleak 2 3\n"):
        with pytest.raises(core.CharError):
            core.read_named(text, "leak", 3, "x")
    with pytest.raises(core.CharError):
        core.read_named_single("nothing\n", "cap", "x")


def test_states_follow_pin_sense():
    ccd = core.states(by_name("ifdyn_ccd_or16_1"))
    assert ccd[0][0].startswith("!CLK & A0_N & A1_N") and "CLK & !A0_N & A1_N" in ccd[2][0]
    sfld = core.states(by_name(CELL))
    assert sfld[1][0].startswith("CLK & !A0 & !A1") and sfld[2][0].startswith("CLK & A0 & !A1")


def test_specify_reads_the_middle_point_and_refuses_a_missing_table():
    c = by_name(CELL)
    z = [[float(i * 5 + j) for j in range(5)] for i in range(5)]
    fig = {"caps": {p: 0.001 for p in ["CLK", *c.inputs]}, "leakage": [("!CLK", 1.0)], "max_load": 0.1,
           "clk": {k: z for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power",
                                  "fall_power")},
           "data": {p: {"cell_rise": z, "rise_transition": z} for p in c.inputs}}
    text = "\n".join(liberty.header("x", "tt", 1.2, 25, core.SLEWS_NS, core.LOADS_PF) + liberty.cell(c, 1.0, fig) + ["}"])
    lines = liberty.specify(c, text)
    assert "    (CLK => Y) = (12.000, 12.000);" in lines and "    (A7 => Y) = 12.000;" in lines
    broken = re.sub(r'related_pin : "A3";.*?cell_rise', 'related_pin : "A3";\n        cell_riseX', text, flags=re.S)
    with pytest.raises(liberty.LibertyError):
        liberty.specify(c, broken)
    with pytest.raises(liberty.LibertyError):
        liberty.specify(by_name("ifdyn_dfd_or8_1"), text)


def test_static_input_cell_adds_an_all_asserted_clk_table(monkeypatch, tmp_path):
    monkeypatch.setattr(core, "ngspice", fake_ngspice)
    monkeypatch.setattr(core, "head", lambda corner, netlist: [])
    ccd = by_name("ifdyn_ccd_or16_1")
    fig = core.characterise(ccd, "tt", tmp_path / "x.spice", tmp_path)
    assert fig["runs"] == core.budget_for(ccd) == 3 * N + 3 + len(ccd.inputs) + 1
    deck = core.clk_deck(ccd, None, "tt", tmp_path / "x.spice")
    assert all(f"v{p.lower()} {p.lower()} 0 0" in "\n".join(deck).lower() for p in ccd.inputs)
    with pytest.raises(core.CharError, match="not a legal state"):
        core.clk_deck(by_name(CELL), None, "tt", tmp_path / "x.spice")
