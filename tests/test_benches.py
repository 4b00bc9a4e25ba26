import os
import re
import shutil
import subprocess
import sys

import pytest

from ifdyn.benches import TEDGE, clk_bench, ends, hold_bench, noise_bench
from ifdyn.circuits import by_name
from ifdyn.circuits.base import Circuit, Device
from ifdyn.circuits.sfld import output_stage
from ifdyn.kit import Kit
from conftest import ROOT

KIT = Kit().root
VDD = 1.2
STEP = VDD / 2 ** 9   # last bisection step of the noise bench
TIMEOUT = 120

OR8 = by_name("ifdyn_sfld_or8_1")
# Active-low inputs: only the output stage matters, for the hold bench's inverter replica.
OR2_N = Circuit("ifdyn_sfld_or2n_1", "sfld", 2, ["A0_N", "A1_N"], output_stage(), foot="VSS")

FIGURE = re.compile(r"^(\w+) = (.*)$", re.M)


class BenchError(Exception):
    pass


# STAND-IN CELL

def level(c, pin):
    """Distance of a pin from its rest level, in volts."""
    v = f"v({pin.lower()})"
    return f"(v(vdd) - {v})" if c.active_low(pin) else v


def mean_level(c):
    return "(" + " + ".join(level(c, pin) for pin in c.inputs) + f") / {len(c.inputs)}"


def stand_in(c, y="0", n="v(vdd)", extra=()):
    ports = " ".join("vss" if p == "VSS" else p.lower() for p in c.ports)
    return "\n".join([f".subckt {c.name} {ports}", *extra, f"By y vss v={{{y}}}", f"Bn n vss v={{{n}}}",
                      ".ends"])


def delayed(net, node, delay):
    """An ideal line, so NODE is NET shifted by DELAY with its edges intact."""
    return [f"T{node} {net} vss {node} vss z0=50 td={delay:g}", f"R{node} {node} vss 50"]


# RUNNER

def simulate(folder, cell, deck):
    """Run DECK as signoff would at tt, with CELL (subcircuit text) in place of the extracted cell. Returns
    every `name = value` line in order, a value that is not a number as None, and the lines that report
    an error or a failed measurement."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as f:
        f.write("\nset num_threads=1\n")
    head = ["* stand-in run at tt, 1.2 V, 25 C",
            f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
            ".temp 25", f".param vdd={VDD}",
            f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
            cell]
    (folder / "run.sp").write_text("\n".join(head) + "\n" + deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"), timeout=TIMEOUT)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode}: {done.stderr[-500:]}")
    figures = []
    for name, text in FIGURE.findall(done.stdout):
        try:
            figures.append((name, float(text)))
        except ValueError:
            figures.append((name, None))
    log = (done.stdout + done.stderr).splitlines()
    return figures, [line for line in log if "Error" in line or "failed" in line]


def check(figures, errors, counts):
    """Figures by name, for a run that must print COUNTS {name: lines}, every one a number, and no error."""
    if errors:
        raise BenchError(errors[0])
    values = {}
    for name, value in figures:
        if value is None:
            raise BenchError(f"{name} is not a number")
        values.setdefault(name, []).append(value)
    for name, count in counts.items():
        if len(values.get(name, [])) != count:
            raise BenchError(f"{len(values.get(name, []))} lines of {name}, expected {count}")
    return values


def run(folder, cell, deck, counts):
    return check(*simulate(folder, cell, deck), counts)


def cached(factory, kind, make):
    """One simulation a key for the whole module, so tests that compare runs share them."""
    store = {}

    def get(c, *rest):
        key = (c.name, *rest)
        if key not in store:
            store[key] = make(factory.mktemp(kind), c, *rest)
        return store[key]
    return get


# NOISE

def noise_cell(c, threshold):
    if threshold is None:
        return stand_in(c, y="v(vdd)")
    return stand_in(c, y=f"{mean_level(c)} > {threshold} ? v(vdd) : 0")


@pytest.fixture(scope="module")
def noise(tmp_path_factory):
    def make(folder, c, threshold):
        return run(folder, noise_cell(c, threshold), noise_bench(c), {"noise_v": 1})["noise_v"][0]
    return cached(tmp_path_factory, "noise", make)


CIRCUITS = pytest.mark.parametrize("c", [OR8, OR2_N], ids=["or8", "or2_n"])


@CIRCUITS
@pytest.mark.parametrize("threshold", [0.30, 0.31])
def test_noise_finds_threshold(noise, c, threshold):
    # Levels are printed to six digits.
    assert threshold - STEP - 1e-6 <= noise(c, threshold) <= threshold


@CIRCUITS
def test_noise_finds_a_threshold_above_half_the_rail(noise, c):
    assert 0.79 - STEP - 1e-6 <= noise(c, 0.79) <= 0.79


@CIRCUITS
def test_noise_at_the_search_bound_is_printed_as_a_bound(tmp_path, c):
    # Y never rises, so every level passes: the result is a lower bound, and noise_v is not printed.
    figures = run(tmp_path, stand_in(c, y="0"), noise_bench(c), {"noise_v_bound": 1, "noise_v": 0})
    assert VDD - 2 * STEP - 1e-6 <= figures["noise_v_bound"][0] < VDD


@CIRCUITS
def test_noise_rises_with_threshold(noise, c):
    assert noise(c, 0.31) > noise(c, 0.30)


@CIRCUITS
def test_noise_zero_when_high_at_rest(noise, c):
    assert noise(c, None) == 0


# CLK TO Y AND PRECHARGE

PRE_DELAY = 300e-12


def clk_cell(c, delay, dead=None):
    live = [pin for pin in c.inputs if pin != dead]
    gate = " || ".join(f"{level(c, pin)} > v(vdd) / 2" for pin in live)
    return stand_in(c, y=f"({gate}) ? v(clkd) : 0", n="v(vdd) - v(clkp)",
                    extra=delayed("clk", "clkd", delay) + delayed("clk", "clkp", PRE_DELAY))


@pytest.fixture(scope="module")
def clk(tmp_path_factory):
    def make(folder, c, delay, every=False):
        picked = len(c.inputs) if every else len(ends(c))
        return run(folder, clk_cell(c, delay), clk_bench(c, every),
                   {"clk_to_y_ns": 2 * picked, "precharge_ns": picked * len(c.dynamic)})
    return cached(tmp_path_factory, "clk", make)


@CIRCUITS
@pytest.mark.parametrize("delay", [200e-12, 210e-12])
def test_clk_to_y_of_the_picked_inputs(clk, c, delay):
    assert clk(c, delay)["clk_to_y_ns"] == pytest.approx([delay * 1e9] * 2 * len(ends(c)), abs=2e-3)


def test_clk_bench_picks_the_first_and_last_pin_of_a_class():
    assert ends(OR8) == [0, 7] and ends(OR2_N) == [0, 1]
    assert "; inputs A0, A7" in clk_bench(OR8).splitlines()[0]
    assert "compose picked values 0 1 2 3 4 5 6 7" in clk_bench(OR8, every=True)


def test_clk_to_y_every_input_when_asked(clk):
    assert clk(OR8, 200e-12, True)["clk_to_y_ns"] == pytest.approx([0.2] * 16, abs=2e-3)


@CIRCUITS
def test_precharge_time(clk, c):
    # n copies CLK inverted, so it reaches 0.9 VDD 40 % of an edge after CLK's midpoint.
    expected = (PRE_DELAY + 0.4 * TEDGE) * 1e9
    assert clk(c, 200e-12)["precharge_ns"] == pytest.approx([expected] * len(ends(c)), abs=2e-3)


def test_dead_input_leaves_no_delay(tmp_path):
    c = OR2_N
    figures, errors = simulate(tmp_path, clk_cell(c, 200e-12, dead="A1_N"), clk_bench(c))
    delays = [value for name, value in figures if name == "clk_to_y_ns"]
    assert delays[:2] == pytest.approx([0.2, 0.2], abs=2e-3)
    assert delays[2:] == [None, None]
    with pytest.raises(BenchError, match="failed"):
        check(figures, errors, {"clk_to_y_ns": 4})


# A cell whose legs a clocked device isolates in precharge: its inputs may be static.
OR2_STATIC = Circuit("ifdyn_ccd_or2_1", "ccd", 2, ["A0_N", "A1_N"],
                     output_stage() + [Device("EVAL", "pmos", "X", "CLKB", "VDD", 500, 130, "evaluation")],
                     foot="VSS")
LATE = 600e-12


def test_static_input_cell_times_the_input_held_through_precharge(tmp_path):
    # Y follows CLK only where the input was already asserted LATE before, so an input asserting with
    # CLK gives LATE and one held through precharge gives the clock's own delay.
    c = OR2_STATIC
    lines = []
    for pin in c.inputs:
        lines += delayed(pin.lower(), f"{pin.lower()}_late", LATE)
    gate = " || ".join(f"(v(vdd) - v({p.lower()}_late)) > v(vdd) / 2" for p in c.inputs)
    cell = stand_in(c, y=f"({gate}) ? v(clkd) : 0", n="v(vdd) - v(clkp)",
                    extra=lines + delayed("clk", "clkd", 200e-12) + delayed("clk", "clkp", PRE_DELAY))
    values = run(tmp_path, cell, clk_bench(c), {"clk_to_y_ns": 8, "precharge_ns": 4})
    asserting, held = values["clk_to_y_ns"][:4], values["clk_to_y_ns"][4:]
    assert asserting == pytest.approx([LATE * 1e9] * 4, abs=5e-3)
    assert held == pytest.approx([0.2] * 4, abs=2e-3)


# KEEPER HOLD

def hold_cell(c, levels):
    first, second = levels
    return stand_in(c, n=f"time < 100e-9 ? {first} : {second}")


@pytest.fixture(scope="module")
def hold(tmp_path_factory):
    def make(folder, c, levels):
        return run(folder, hold_cell(c, levels), hold_bench(c), {"low_v": 1, "switch_v": 1, "hold_margin_v": 1})
    return cached(tmp_path_factory, "hold", make)


@pytest.mark.parametrize("levels", [(1.0, 1.0), (0.99, 0.99), (1.0, 0.99), (0.99, 1.0)])
def test_hold_margin(hold, levels):
    values = hold(OR8, levels)
    (low,), (switch,), (margin,) = values["low_v"], values["switch_v"], values["hold_margin_v"]
    assert low == pytest.approx(min(levels), abs=1e-3)
    assert 0 < switch < VDD
    assert margin == pytest.approx(low - switch, abs=1e-5)


@pytest.mark.parametrize("first, second", [(1.0, 0.99), (0.99, 1.0)])
def test_hold_margin_follows_level(hold, first, second):
    change = hold(OR8, (second, second))["hold_margin_v"][0] - hold(OR8, (first, first))["hold_margin_v"][0]
    assert change == pytest.approx(second - first, abs=1e-4)


def test_hold_active_low(hold):
    assert hold(OR2_N, (1.0, 1.0))["low_v"] == pytest.approx([1.0], abs=1e-3)


# GARBLED INPUT

def test_unknown_cell_exits_2(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ifdyn.benches", "--out", str(tmp_path), "ifdyn_nand_or8_1"],
                          capture_output=True, text=True, cwd=ROOT, timeout=60,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1
    assert not list(tmp_path.iterdir())


def test_missing_figure_raises(tmp_path):
    deck = noise_bench(OR8).replace('echo "noise_v = $lo"', 'echo "no figure"')
    figures, errors = simulate(tmp_path, noise_cell(OR8, None), deck)
    assert figures == []
    with pytest.raises(BenchError, match="0 lines of noise_v"):
        check(figures, errors, {"noise_v": 1})


def test_garbled_figure_raises():
    with pytest.raises(BenchError, match="noise_v is not a number"):
        check([("noise_v", None)], [], {"noise_v": 1})
