"""The check that the CLK bench's pins give the worst of every pin (ifdyn/pinsweep.py)."""
import pytest

from ifdyn import pinsweep
from ifdyn.circuits import by_name

OR8 = by_name("ifdyn_sfld_or8_1")


def values(worst, count, at=0):
    out = [0.10] * count
    out[at] = worst
    return out


def figures(clk, pre):
    return {"clk_to_y_ns": clk, "precharge_ns": pre}


@pytest.mark.parametrize("ours", [0.1990, 0.2010])
def test_just_inside_the_tolerance_passes(ours):
    rows = pinsweep.compare(OR8, figures(values(ours, 4), values(0.1, 2)), figures(values(0.2, 16, 5), values(0.1, 8)))
    assert rows[0][1:3] == (ours, 0.2)


@pytest.mark.parametrize("ours", [0.1978, 0.2022])
def test_just_past_the_tolerance_fails(ours):
    with pytest.raises(pinsweep.SweepError, match="worst clk_to_y_ns"):
        pinsweep.compare(OR8, figures(values(ours, 4), values(0.1, 2)), figures(values(0.2, 16, 5), values(0.1, 8)))


@pytest.mark.parametrize("at", [0, 15])
def test_worst_found_wherever_it_stands(at):
    # The worst pin first or last, in both lists.
    every = figures(values(0.3, 16, at), values(0.12, 8, at // 2))
    picked = figures(values(0.3, 4, 0 if at == 0 else 3), values(0.12, 2, 0 if at == 0 else 1))
    rows = pinsweep.compare(OR8, picked, every)
    assert [r[2] for r in rows] == [0.3, 0.12]


def test_precharge_past_the_tolerance_fails():
    with pytest.raises(pinsweep.SweepError, match="worst precharge_ns"):
        pinsweep.compare(OR8, figures(values(0.2, 4), values(0.1, 2)), figures(values(0.2, 16), values(0.2, 8)))


def test_a_missing_value_fails():
    with pytest.raises(pinsweep.SweepError, match="15 values of clk_to_y_ns, expected 16"):
        pinsweep.compare(OR8, figures(values(0.2, 4), values(0.1, 2)), figures(values(0.2, 15), values(0.1, 8)))


def test_garbled_figure_fails():
    with pytest.raises(pinsweep.SweepError, match="not a number"):
        pinsweep.figures("clk_to_y_ns = 0.2\nclk_to_y_ns = failed\n", "here")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pinsweep.SweepError, match="no extracted netlist"):
        pinsweep.sweep(OR8, tmp_path / "work", tmp_path)
    assert not (tmp_path / "work").exists()
