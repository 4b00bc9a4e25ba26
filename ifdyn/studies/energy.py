"""Energy and hold leakage on extracted netlists, at tt, against the kit's OR16 tree:
python -m ifdyn.studies.energy [--extracted DIR] [--work DIR] [--out FILE]

Every netlist is the one `signoff extract signoff/ifdyn.toml` writes (the library cells, sg13g2_nor4_1,
sg13g2_nand4_1 and the sg13g2_inv_1 loads), so the domino cells and the tree carry their own layout's
wiring. Y drives four extracted sg13g2_inv_1 inputs. At 200 MHz, 50 ps edges:
  a domino cell's first input asserts with the rising CLK and returns to rest as CLK falls, for CYCLES
  cycles; then one idle cycle (CLK only); then CLK stays high with the inputs at rest (evaluation hold);
  the tree's A0 rises at the start of each cycle and falls at its middle; then one idle cycle; then its
  inputs stay low.
Figures: the energy of the last switching cycle from VDD plus the CLK source's (VDD times the charge it
delivers: a driver returns nothing when it pulls CLK down), the CLK source's part, the energy of the idle
cycle, the hold leakage (mean VDD power over the last HOLD_WINDOW of the hold), and the time from the
asserting edge to Y at VDD/2 in the last switching cycle.
"""
import argparse
import sys
from pathlib import Path

from . import schematic
from .. import spice
from ..circuits import by_name

PERIOD = 5e-9
CYCLES = 3
TEDGE = 50e-12
HOLD = 40e-9            # evaluation hold after the idle cycle
HOLD_WINDOW = 20e-9     # leakage: the mean over the hold's last 20 ns
LOADS = 4
CELLS = ["ifdyn_ccd_or16_1", "ifdyn_sfld_or16_1"]
TREE = ["sg13g2_nor4_1", "sg13g2_nand4_1"]
KIT_CELLS = TREE + ["sg13g2_inv_1"]
HAND = 10e-15 * 1.2 ** 2 * 1e15     # fJ: 10 fF more on Y, charged once a cycle at 1.2 V


class EnergyError(Exception):
    """An extracted netlist is missing, or a run gave no figure."""


def head(extracted, names):
    """Models at tt and the extracted netlists of names; a missing netlist is an error."""
    lines = spice.models("tt")
    for name in names:
        path = Path(extracted) / f"{name}.spice"
        if not path.is_file():
            raise EnergyError(f"no extracted netlist {path}: run `signoff extract signoff/ifdyn.toml {name}`")
        lines.append(f".include {path.resolve()}")
    return lines


def _t(t):
    return f"{t * 1e9:g}n"


def _times():
    t0 = 1e-9
    last = t0 + (CYCLES - 1) * PERIOD
    idle = last + PERIOD
    hold = idle + PERIOD
    return t0, last, idle, hold


def _measures(last, idle, hold, edge_at, y_rises_from):
    end = hold + HOLD
    return [f".tran 5p {_t(end)}", ".control", "run",
            "let p_vdd = -v(vdd) * i(vdd)", "let i_clk = -i(vclk)", "let p_clk = v(vdd) * (i_clk + abs(i_clk)) / 2",
            f"meas tran e_vdd integ p_vdd from={_t(last)} to={_t(idle)}",
            f"meas tran e_clk integ p_clk from={_t(last)} to={_t(idle)}",
            f"meas tran e_idle_vdd integ p_vdd from={_t(idle)} to={_t(hold)}",
            f"meas tran e_idle_clk integ p_clk from={_t(idle)} to={_t(hold)}",
            f"meas tran p_hold avg p_vdd from={_t(end - HOLD_WINDOW)} to={_t(end)}",
            f"meas tran ty when v(y)=0.5*vdd rise=1 from={_t(y_rises_from)}",
            f"let d = (ty - {edge_at:g}) * 1e9",
            "let e_cycle_fj = (e_vdd + e_clk) * 1e15", "let e_clk_fj = e_clk * 1e15",
            "let e_idle_fj = (e_idle_vdd + e_idle_clk) * 1e15", "let leak_nw = p_hold * 1e9",
            'echo "to_y_ns = $&d"', 'echo "e_cycle_fj = $&e_cycle_fj"', 'echo "e_clk_fj = $&e_clk_fj"',
            'echo "e_idle_fj = $&e_idle_fj"', 'echo "leak_nw = $&leak_nw"', ".endc", ".end"]


def domino_deck(c, extra_y_ff=0.0):
    """The deck of a domino cell (lines after the title and head); extra_y_ff adds a capacitor on Y."""
    t0, last, idle, hold = _times()
    clk, data = [(0, 0)], [(0, 0)]
    for k in range(CYCLES + 1):
        start = t0 + k * PERIOD
        on = k < CYCLES
        for t, level in ((start, 0), (start + TEDGE, 1), (start + PERIOD / 2, 1), (start + PERIOD / 2 + TEDGE, 0)):
            clk.append((t, level))
            data.append((t, level if on else 0))
    clk += [(hold, 0), (hold + TEDGE, 1)]

    def pwl(points, sense_low=False):
        def v(level):
            high = "{vdd}"
            return ("0" if level else high) if sense_low else (high if level else "0")
        return "pwl(" + " ".join(f"{_t(t)} {v(level)}" for t, level in points) + ")"

    nets = {p: p.lower() for p in c.ports}
    nets.update(VDD="vdd", VSS="0")
    first = c.inputs[0]
    lines = [f"* {c.name}: energy a cycle, idle cycle and hold leakage, extracted, tt", "Vdd vdd 0 {vdd}",
             f"Xdut {' '.join(nets[p] for p in c.ports)} {c.name}"]
    lines += [f"Xload{k} load{k} y vdd 0 sg13g2_inv_1" for k in range(LOADS)]
    if extra_y_ff:
        lines.append(f"Cextra y 0 {extra_y_ff:g}f")
    lines.append(f"Vclk clk 0 {pwl(clk)}")
    lines.append(f"V{first.lower()} {first.lower()} 0 {pwl(data, c.active_low(first))}")
    lines += [f"V{p.lower()} {p.lower()} 0 {'{vdd}' if c.active_low(p) else 0}" for p in c.inputs[1:]]
    return lines, _measures(last, idle, hold, last + TEDGE / 2, last)


def tree_deck(extra_y_ff=0.0):
    """The kit's OR16: four sg13g2_nor4_1 into sg13g2_nand4_1, A0 switching once a cycle."""
    t0, last, idle, hold = _times()
    data = [(0, 0)]
    for k in range(CYCLES):
        start = t0 + k * PERIOD
        data += [(start, 0), (start + TEDGE, 1), (start + PERIOD / 2, 1), (start + PERIOD / 2 + TEDGE, 0)]
    inputs = [f"a{i}" for i in range(16)]
    lines = ["* kit OR16 tree: energy a cycle, idle cycle and hold leakage, extracted, tt", "Vdd vdd 0 {vdd}"]
    for g in range(4):
        lines.append(f"Xnor{g} n{g} {' '.join(inputs[4 * g:4 * g + 4])} vdd 0 sg13g2_nor4_1")
    lines.append("Xnand y n0 n1 n2 n3 vdd 0 sg13g2_nand4_1")
    lines += [f"Xload{k} load{k} y vdd 0 sg13g2_inv_1" for k in range(LOADS)]
    if extra_y_ff:
        lines.append(f"Cextra y 0 {extra_y_ff:g}f")
    lines.append("Vclk clk 0 0")      # no clock: its energy reads zero
    lines.append("Va0 a0 0 pwl(" + " ".join(f"{_t(t)} {'{vdd}' if level else 0}" for t, level in data) + ")")
    lines += [f"V{p} {p} 0 0" for p in inputs[1:]]
    return lines, _measures(last, idle, hold, last + TEDGE / 2, last)


KEYS = ("to_y_ns", "e_cycle_fj", "e_clk_fj", "e_idle_fj", "leak_nw")


def run(label, names, deck, folder, extracted):
    """Runs one deck; its figures, each exactly once, or EnergyError."""
    body, measures = deck
    lines = body + measures
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # schematic.ngspice puts the corner's head after the title; here the head is the extracted netlists.
    figures = schematic.ngspice(lines, "tt", folder, label, head=head(extracted, names))
    if "error" in figures:
        raise EnergyError(figures["error"])
    return figures_once(label, figures)


def hand_agrees(added_fj):
    """The energy that 10 fF more on Y adds, within a factor of 1.5 of C VDD^2."""
    return HAND / 1.5 <= added_fj <= 1.5 * HAND


def figures_once(label, figures):
    out = {}
    for key in KEYS:
        values = figures.get(key)
        if not values or len(values) != 1:
            raise EnergyError(f"{label}: figure {key} missing or repeated: {values}")
        out[key] = values[0]
    return out


def table(results, tree_label):
    """Markdown rows: each design against the tree."""
    t = results[tree_label]
    lines = ["| design | input or CLK to Y (ns) | from VDD (fJ) | CLK pin (fJ) | a cycle, both (fJ) | idle cycle (fJ) | "
             "hold leakage (nW) | energy / tree | delay / tree | leakage / tree |", "|---|---|---|---|---|---|---|---|---|---|"]
    for label, r in results.items():
        lines.append(f"| {label} | {r['to_y_ns']:.3f} | {r['e_cycle_fj'] - r['e_clk_fj']:.2f} | {r['e_clk_fj']:.2f} | "
                     f"{r['e_cycle_fj']:.2f} | {r['e_idle_fj']:.2f} | {r['leak_nw']:.3f} | "
                     f"{r['e_cycle_fj'] / t['e_cycle_fj']:.2f} | {r['to_y_ns'] / t['to_y_ns']:.2f} | "
                     f"{r['leak_nw'] / t['leak_nw']:.2f} |")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description="energy and hold leakage on extracted netlists at tt")
    ap.add_argument("--extracted", default="build/extracted")
    ap.add_argument("--work", default="build/studies/energy")
    ap.add_argument("--out", default="build/studies/ccd_energy.md")
    a = ap.parse_args(argv)
    work = Path(a.work)
    results = {}
    try:
        for name in CELLS:
            c = by_name(name)
            results[name] = run(name, [name, "sg13g2_inv_1"], domino_deck(c), work / name, a.extracted)
        results["kit tree (4 sg13g2_nor4_1, sg13g2_nand4_1)"] = run("tree", KIT_CELLS, tree_deck(), work / "tree",
                                                                   a.extracted)
        # The check against a hand figure: 10 fF more on Y adds C VDD^2 = 14.4 fJ to the CCD's cycle.
        c = by_name(CELLS[0])
        plus = run("ccd +10 fF", [CELLS[0], "sg13g2_inv_1"], domino_deck(c, 10.0), work / "ccd_plus", a.extracted)
    except EnergyError as e:
        print(f"energy: {e}", file=sys.stderr)
        return 1
    base = results[CELLS[0]]
    added = plus["e_cycle_fj"] - base["e_cycle_fj"]
    text = "\n".join([
        "<!-- Generated by ifdyn/studies/energy.py: do not edit. -->", "",
        "# Energy and hold leakage against the kit's OR16 tree", "",
        "Run: `python -m ifdyn.studies.energy` on the netlists of `signoff extract signoff/ifdyn.toml` (the "
        "library cells, sg13g2_nor4_1, sg13g2_nand4_1, sg13g2_inv_1), tt 1.2 V 25 C, 200 MHz, 50 ps edges, Y on "
        "four extracted sg13g2_inv_1. A domino cell's first input asserts with each rising CLK; the tree's A0 "
        "rises and falls once a cycle. Energy a cycle: from VDD and the CLK source (VDD times the charge it "
        "delivers). Idle cycle: CLK only. Hold leakage: mean VDD power over the last 20 ns of 40 ns with CLK "
        "high and the inputs at rest (the tree: inputs low). The delay is CLK to Y for a domino cell and A0 to "
        "Y for the tree.", "",
        *table(results, "kit tree (4 sg13g2_nor4_1, sg13g2_nand4_1)"), "",
        f"Check against a hand figure: 10 fF more on the CCD's Y added {added:.2f} fJ to its cycle; "
        f"C VDD^2 = 14.40 fJ.", ""])
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    print(text)
    if not hand_agrees(added):
        print(f"energy: 10 fF on Y added {added:.2f} fJ, outside a factor of 1.5 of {HAND:.2f} fJ", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
