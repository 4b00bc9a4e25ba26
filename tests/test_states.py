"""Side states of the CLK arcs (ifdyn/char/states.py), and each library cell's vectors in
signoff/ifdyn.toml read against them."""
import tomllib

import pytest

from conftest import ROOT
from ifdyn.char import states
from ifdyn.circuits import by_name


def library():
    config = tomllib.loads((ROOT / "signoff" / "ifdyn.toml").read_text())
    default = config["library"]["vectors"]
    own = {cell["name"]: cell.get("vectors", default) for cell in config.get("cell", [])}
    return {name: own.get(name, default) for name in config["library"]["cells"]}


@pytest.mark.parametrize("name", sorted(library()))
def test_fewest_pin_transitions_are_the_slowest_state(name):
    c = by_name(name)
    vectors = library()[name]
    states.check(c, vectors)
    found = states.fewest(c, vectors)
    assert found["rise"] and found["fall"]


def test_every_library_cell_has_its_own_vectors_read():
    assert set(library()) == {"ifdyn_sfld_or8_1", "ifdyn_sfld_or16_1", "ifdyn_dfd_or8_1", "ifdyn_dpd_or16_1",
                              "ifdyn_ccd_or16_1"}


CCD = "ifdyn_ccd_or16_1"
ALL_N = [f"A{i}_N" for i in range(16)]


def _set(pins, level):
    return " ".join(f"{p}={level}" for p in pins)


def test_ccd_clk_alone_fall_fails():
    # A0_N asserted in evaluation, then CLK falls alone: one pin, every input held.
    c = by_name(CCD)
    vectors = ["CLK=0 " + _set(ALL_N, 1), "A3_N=0", "CLK=1", "A0_N=0", "CLK=0"]
    with pytest.raises(states.VectorError, match="CLK fall at vector 5"):
        states.check(c, vectors)


def test_ccd_rise_with_two_held_fails():
    c = by_name(CCD)
    vectors = ["CLK=0 " + _set(ALL_N, 1), "A3_N=0 A9_N=0", "CLK=1", _set([p for p in ALL_N if p not in ("A3_N", "A9_N")], 0),
               "CLK=0 " + _set(ALL_N, 1)]
    with pytest.raises(states.VectorError, match="CLK rise at vector 3 has 2 inputs held"):
        states.check(c, vectors)


def test_ccd_stated_states_pass():
    c = by_name(CCD)
    vectors = ["CLK=0 " + _set(ALL_N, 1), "A3_N=0", "CLK=1", _set([p for p in ALL_N if p != "A3_N"], 0),
               "CLK=0 " + _set(ALL_N, 1)]
    states.check(c, vectors)


def test_footless_one_released_fall_fails():
    c = by_name("ifdyn_sfld_or8_1")
    vectors = ["CLK=0", "CLK=1 A0=1", "CLK=0 A0=0"]
    with pytest.raises(states.VectorError, match="CLK fall at vector 3 has 0 inputs held and 1 moving"):
        states.check(c, vectors)


def test_footless_fewest_counts_pins_not_order():
    # The all-released fall comes first and a two-pin fall later: the later one has fewer pins and decides.
    c = by_name("ifdyn_sfld_or8_1")
    every = [f"A{i}" for i in range(8)]
    vectors = ["CLK=1 A0=1", _set(every[1:], 1), "CLK=0 " + _set(every, 0), "CLK=1 A1=1", "CLK=0 A1=0"]
    with pytest.raises(states.VectorError, match="vector 5"):
        states.check(c, vectors)
    vectors = ["CLK=1 A1=1", "CLK=0 A1=0", "CLK=1 A0=1", _set(every[1:], 1), "CLK=0 " + _set(every, 0)]
    with pytest.raises(states.VectorError, match="vector 2"):
        states.check(c, vectors)


def test_pin_named_at_its_own_level_fails():
    c = by_name("ifdyn_sfld_or8_1")
    with pytest.raises(states.VectorError, match="A1 at its own level"):
        states.check(c, ["CLK=1 A0=1 A1=0"])


@pytest.mark.parametrize("word", ["A9=1", "A0=2", "A0", "clk=1"])
def test_garbled_vector_fails(word):
    with pytest.raises(states.VectorError, match="no pin=0 or pin=1"):
        states.check(by_name("ifdyn_sfld_or8_1"), ["CLK=1 A0=1", word])


def test_arc_missing_fails():
    with pytest.raises(states.VectorError, match="no CLK fall"):
        states.check(by_name("ifdyn_sfld_or8_1"), ["CLK=1 A0=1"])


def test_scenarios_state_the_slowest_first():
    for name in library():
        c = by_name(name)
        first = states.scenarios(c, c.inputs[0])[0]
        want = states.slowest(c)
        assert (first.rise, first.fall) == (want["rise"], want["fall"]), name
