"""Schematic runs of the cell benches for sizing studies: each run in its own folder, one ngspice thread,
the kit's models at the named corner and a wiring estimate on the cell's nets."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import benches, netlist, spice

PERIOD = 5e-9      # energy bench: 200 MHz
CYCLES = 3

# What each bench of a sweep is run at.
RUNS = [("clk", "tt"), ("clk", "ss"), ("clk", "ss_cold"), ("noise", "tt"), ("noise", "ss"), ("hold", "fs"),
        ("energy", "tt")]

CORNERS = spice.CORNERS


def header(corner):
    stdcell = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    return [*spice.models(corner), ".include cell.spice", f".include {stdcell}"]


def wired(c, wires):
    """The cell's schematic with the wiring estimate (fF on N, fF on each leg source net other than a
    rail) as capacitors inside the subcircuit."""
    wire_n, wire_f = wires
    text = netlist.spice(c)
    feet = sorted({d.s for d in c.role("leg")} - {"VSS", "VDD"})
    caps = [f"CWN N VSS {wire_n:g}f"] + [f"CW{f} {f} VSS {wire_f:g}f" for f in feet]
    return text.replace(".ends", "\n".join(caps) + "\n.ends")


def energy_bench(c):
    """The first input asserts with every rising CLK and returns to rest as CLK falls; the energy drawn
    from VDD and by the CLK pin in the last cycle, and in an idle cycle after it."""
    t0 = 1e-9
    edges = []
    for k in range(CYCLES + 1):
        start = t0 + k * PERIOD
        edges += [(start, 0), (start + 50e-12, 1), (start + PERIOD / 2, 1), (start + PERIOD / 2 + 50e-12, 0)]
    last = t0 + (CYCLES - 1) * PERIOD
    idle = last + PERIOD

    def pwl(pattern, high="{vdd}", low="0"):
        return " ".join(f"{t * 1e9:g}n {high if on and pattern(t) else low}" for t, on in edges)

    first = c.inputs[0]
    asserted, rest = ("0", "{vdd}") if c.active_low(first) else ("{vdd}", "0")
    lines = benches._head(c, "energy a cycle")
    lines.append(f"Vclk clk 0 pwl(0 0 {pwl(lambda t: True)})")
    lines.append(f"V{first.lower()} {first.lower()} 0 pwl(0 {rest} {pwl(lambda t: t < idle, asserted, rest)})")
    lines += [f"V{p.lower()} {p.lower()} 0 {'{vdd}' if c.active_low(p) else 0}" for p in c.inputs[1:]]
    lines += [f".tran 5p {(idle + PERIOD) * 1e9:g}n", ".control", "run",
              # A driver charges the CLK pin from its own supply and returns nothing when CLK falls, so
              # the clock's energy is VDD times the charge drawn out of the clock source.
              "let p_vdd = -v(vdd) * i(vdd)", "let i_clk = -i(vclk)", "let p_clk = v(vdd) * (i_clk + abs(i_clk)) / 2",
              f"meas tran e_vdd integ p_vdd from={last * 1e9:g}n to={idle * 1e9:g}n",
              f"meas tran e_clk integ p_clk from={last * 1e9:g}n to={idle * 1e9:g}n",
              f"meas tran e_idle integ p_vdd from={idle * 1e9:g}n to={(idle + PERIOD) * 1e9:g}n",
              f"meas tran e_idle_clk integ p_clk from={idle * 1e9:g}n to={(idle + PERIOD) * 1e9:g}n",
              "let e_cycle_fj = (e_vdd + e_clk) * 1e15", "let e_idle_fj = (e_idle + e_idle_clk) * 1e15",
              "let e_clk_fj = e_clk * 1e15",
              'echo "e_cycle_fj = $&e_cycle_fj"', 'echo "e_clk_fj = $&e_clk_fj"', 'echo "e_idle_fj = $&e_idle_fj"',
              ".endc", ".end", ""]
    return "\n".join(lines)


WRITERS = dict(benches.WRITERS, energy=energy_bench)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run(c, kind, corner, folder, wires):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(wired(c, wires))
    deck = WRITERS[kind](c).splitlines()
    if kind == "clk":
        # Legs of a class are drawn alike, so a sweep times the first input alone; the library's benches
        # time each input.
        deck = [("while k < 1" if line.startswith("while k < ") else line) for line in deck]
    return ngspice(deck, corner, folder, f"{kind} at {corner}")


def ngspice(deck, corner, folder, what, head=None):
    """Runs a deck (its lines, title first) at a corner in folder; its "name = value" lines, or an error.
    head replaces the corner's models and the schematic includes (header) when given."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    if not (folder / "cell.spice").exists():
        (folder / "cell.spice").write_text("* no cell of the project's in this run\n")
    deck = deck[:1] + (header(corner) if head is None else head) + deck[1:]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in p.stdout.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figures.setdefault(m.group(1), []).append(float(m.group(2)))
    if p.returncode or not figures:
        return {"error": f"{what}: ngspice exit {p.returncode}"}
    return figures


def evaluate(label, c, root, wires):
    out = {}
    for kind, corner in RUNS:
        figures = run(c, kind, corner, root / label / f"{kind}_{corner}", wires)
        if "error" in figures:
            out.setdefault("errors", []).append(figures["error"])
            continue
        if kind == "clk":
            out[f"clk_{corner}"] = max(figures.get("clk_to_y_ns", [float("inf")]))
            if corner == "ss":
                out["precharge_ss"] = max(figures.get("precharge_ns", [float("inf")]))
        elif kind == "noise":
            out[f"noise_{corner}"] = min(figures["noise_v"])
        elif kind == "hold":
            out["hold_fs"] = min(figures["hold_margin_v"])
        else:
            for key in ("e_cycle_fj", "e_clk_fj", "e_idle_fj"):
                out[key] = figures[key][0]
    return out


def meets(r):
    return (not r.get("errors") and r["clk_tt"] <= 0.5 and r["clk_ss"] <= 1.0 and r["precharge_ss"] <= 0.25
            and r["noise_tt"] >= 0.40 and r["noise_ss"] >= 0.40 and r["hold_fs"] >= 0.10)


def table(results, name, wires, title, wire_f_on, reference=None):
    cols = ["clk_tt", "clk_ss", "clk_ss_cold", "precharge_ss", "noise_tt", "noise_ss", "hold_fs", "e_cycle_fj",
            "e_clk_fj", "e_idle_fj"]
    ref = ""
    if reference:
        label, figures = reference
        cols.append("e_cycle_x")
        results = [(p, dict(r, e_cycle_x=r["e_cycle_fj"] / figures["e_cycle_fj"][0]) if "e_cycle_fj" in r else r)
                   for p, r in results]
        ref = (f"Reference, {label} at tt: input to Y {figures['a_to_y_ns'][0]:.3f} ns, "
               f"{figures['e_cycle_fj'][0]:.3f} fJ a cycle, {figures['e_idle_fj'][0]:.3f} fJ an idle cycle. "
               "e_cycle_x is a point's evaluate-cycle energy over the reference's.")
    lines = [f"<!-- Generated by ifdyn/studies/{name}.py: do not edit. -->", "", f"# {title}", "",
             f"Run: `python -m ifdyn.studies.{name}`. Schematic with {wires[0]:g} fF on N and {wires[1]:g} fF on "
             f"{wire_f_on}; CLK to Y of the first input (ns) at tt, ss 125 C and ss -40 C, precharge at ss "
             "(ns), DC input noise (V), keeper hold margin at fs (V), energy of an evaluate cycle (VDD and CLK), "
             "the CLK source's part of it, and of an idle cycle at 200 MHz (fJ). \"none\": Y did not rise within "
             "10 ns.", ""]
    if ref:
        lines += [ref, ""]
    lines += ["| point | " + " | ".join(cols) + " | meets |", "|" + "---|" * (len(cols) + 2)]
    for label, r in results:
        cells = [f"{r[k]:.3f}" if k in r and r[k] != float("inf") else "none" for k in cols]
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {'yes' if meets(r) else 'no'} |")
    return "\n".join(lines) + "\n"


def sweep(argv, points, name, wires, title, wire_f_on, reference=None):
    """Every point through RUNS, a worker a point, and the reference bench (label, deck writer) once at tt;
    writes the table and fails when a run failed."""
    ap = argparse.ArgumentParser(description=f"schematic sizing sweep: python -m ifdyn.studies.{name}")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--out", default=f"build/studies/{name}.md")
    ap.add_argument("--work", default=f"build/studies/{name}")
    a = ap.parse_args(argv)
    root = Path(a.work)
    pts = list(points)

    def one(point):
        label, c, *own = point     # a point may bring its own wiring estimate
        return label, evaluate(re.sub(r"[^\w=.-]+", "_", label).strip("_"), c, root, own[0] if own else wires)

    with ThreadPoolExecutor(a.jobs) as pool:
        results = list(pool.map(one, pts))
    ref = None
    if reference:
        label, writer = reference
        figures = ngspice(writer(), "tt", root / "reference", label)
        if "error" in figures:
            print(f"{name}: {figures['error']}", file=sys.stderr)
            return 1
        ref = (label, figures)
    text = table(results, name, wires, title, wire_f_on, ref)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    print(text)
    failed = [label for label, r in results if r.get("errors")]
    for label in failed:
        print(f"{name}: {label}: {'; '.join(dict(results)[label]['errors'])}", file=sys.stderr)
    return 1 if failed else 0
