"""Characterisation of a library cell at one corner, on the netlist that `signoff extract` writes.

Each table is one ngspice process that loops over its points in a fixed order (`alterparam`, `reset`,
`run`), in its own folder with one thread. Every point prints one line. A netlist whose devices are not the
schematic's, a point that prints nothing or has not settled, a run that fails or a count past the cell's
budget stops the cell with CharError.

Thresholds are the library's: delays from 50 % to 50 %, transitions from 20 % to 80 %, and an input slew is
the 20-80 % time of a straight ramp.
"""
import re
import subprocess
from pathlib import Path

from .. import extracted, spice
from .states import classes, scenarios, static_inputs

SLEWS_NS = [0.0186, 0.0966, 0.3294, 0.6408, 1.263]
LOADS_PF = [0.001, 0.005, 0.015, 0.04, 0.1]
CORNERS = {k: spice.CORNERS[k] for k in ("tt", "ss")}   # the locked corners
T_EDGE = 1e-9          # CLK table: the rising edge, after the precharge
T_DATA = 5e-9          # data tables: the input edge, 4.85 ns into evaluation
T_SETTLE = 8e-9        # after the slowest ramp, for Y to settle
T_EVAL = 8e-9          # CLK table: evaluation before the later inputs assert
T_LATER = 2e-9         # CLK table: from the later inputs to CLK's fall
T_LATER_EDGE = 50e-12
LEAD = 0.5e-9          # leakage window at the end of each energy window
SETTLE_V = 0.01        # Y within 1 % of VDD of its rail before a leakage window
SETTLE_E = 0.01        # supply drift there: 1 % of the point's energy
SETTLE_FLOOR_J = 5e-18
NODE_V = 0.1          # N at a leakage state's operating point: within 10 % of VDD of its rail
RAMP = 1 / 0.6         # full ramp over its 20-80 % time


class CharError(Exception):
    """A run failed, a point gave no value, or the cell's run budget is exceeded."""


class Budget:
    """Counts ngspice runs (one a table point or a state) against a limit."""
    def __init__(self, limit):
        self.limit, self.used = limit, 0

    def take(self, n, what):
        if self.used + n > self.limit:
            raise CharError(f"{what}: {self.used + n} runs past the budget of {self.limit}")
        self.used += n


def budget_for(c):
    """Runs a cell may use at a corner: a class's A-to-Y table and one CLK table a side state, the setup
    and hold tables of a cell with static inputs (ifdyn.char.constraints), a class's passive energy run a
    slew (ifdyn.char.passive), three leakage states and one capacitance run a pin."""
    from . import constraints, passive
    points = len(SLEWS_NS) * len(LOADS_PF)
    tables = sum(1 + len(scenarios(c, members[0])) for members in classes(c))
    return points * tables + constraints.runs_for(c) + passive.runs_for(c) + 3 + len(c.inputs) + 1


def head(corner, netlist, cell):
    """Model lines and the extracted netlist, once its devices are the schematic's."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharError(f"no extracted netlist {netlist}: run `signoff extract signoff/ifdyn.toml`")
    try:
        extracted.check_cell(netlist, cell)
    except extracted.NetlistError as e:
        raise CharError(str(e)) from e
    return [*spice.models(corner), f".include {netlist.resolve()}"]


def _dut(c):
    nets = {p: p.lower() for p in c.ports}
    nets.update(VDD="vdd", VSS="0")
    return ["Vdd vdd 0 {vdd}", f"Xdut {' '.join(nets[p] for p in c.ports)} {c.name}"]


def _rest(c, pin):
    return "{vdd}" if c.active_low(pin) else "0"


def _asserted(c, pin):
    return "0" if c.active_low(pin) else "{vdd}"


def _loop(measures, echo):
    """A .control loop over every (slew, load) point in a fixed order."""
    slews = " ".join(f"{s:g}" for s in SLEWS_NS)
    loads = " ".join(f"{c:g}" for c in LOADS_PF)
    return [".control", f"compose slews values {slews}", f"compose loads values {loads}", "let i = 0",
            f"while i < {len(SLEWS_NS)}", "let j = 0", f"while j < {len(LOADS_PF)}",
            "let slew_s = slews[i] * 1e-9", "let load_f = loads[j] * 1e-12", "alterparam sl = $&slew_s",
            "alterparam cl = $&load_f",
            "reset", "run", *measures, echo, "let j = j + 1", "end", "let i = i + 1", "end", ".endc", ".end"]


def _at(corner, share):
    return f"{CORNERS[corner][1] * share:.4g}"


def data_deck(c, pin, corner, netlist):
    """Y rising as pin asserts in evaluation, every other input at rest: the cell precharges, CLK rises, and
    the pin asserts T_DATA later, once the feet have settled."""
    v50, v20, v80 = (_at(corner, s) for s in (0.5, 0.2, 0.8))
    stop = T_DATA + max(SLEWS_NS) * 1e-9 * RAMP + T_SETTLE
    lines = [f"* {c.name} {pin} to Y at {corner}", *head(corner, netlist, c.name), ".param sl=0.1n cl=1f", *_dut(c),
             "Cl y 0 {cl}", "Vclk clk 0 pwl(0 0 0.1n 0 0.15n {vdd})",
             f"V{pin.lower()} {pin.lower()} 0 pwl(0 {_rest(c, pin)} {T_DATA:g} {_rest(c, pin)} "
             f"{{{T_DATA:g}+sl*{RAMP:.6f}}} {_asserted(c, pin)})"]
    lines += [f"V{p.lower()} {p.lower()} 0 {_rest(c, p)}" for p in c.inputs if p != pin]
    edge = "fall" if c.active_low(pin) else "rise"
    vdd = CORNERS[corner][1]
    lead, half = stop - LEAD, LEAD / 2
    lines += [f".tran 5p {stop:g}"]
    # Energy beyond leakage, VDD's only, as for CLK: from the input's edge to the end, less the evaluated
    # state's leakage (the mean over the last LEAD) and the load's C VDD^2.
    lines += _loop([f"meas tran d trig v({pin.lower()}) val={v50} {edge}=1 targ v(y) val={v50} rise=1",
                    f"meas tran t trig v(y) val={v20} rise=1 targ v(y) val={v80} rise=1",
                    f"meas tran ye find v(y) at={lead:g}",
                    "let p_vdd = -v(vdd) * i(vdd)",
                    f"meas tran e integ p_vdd from={T_DATA:g} to={stop:g}",
                    f"meas tran pe avg p_vdd from={lead:g} to={stop:g}",
                    f"meas tran pe1 avg p_vdd from={lead:g} to={lead + half:g}",
                    f"meas tran pe2 avg p_vdd from={lead + half:g} to={stop:g}",
                    f"let ei = e - pe * {stop - T_DATA:g} - load_f * {vdd * vdd:g}",
                    f"let s = (pe1 - pe2) * {stop - T_DATA:g}"],
                   'echo "point $&i $&j $&d $&t $&ye $&ei $&s"')
    return lines


def clk_deck(c, scenario, corner, netlist):
    """Y rising with CLK and falling with it, in one side state (ifdyn.char.states.Scenario): inputs
    asserted from the start, on CLK's rising ramp, T_EVAL into evaluation once Y has settled, and
    released on CLK's falling ramp."""
    v50, v20, v80 = (_at(corner, s) for s in (0.5, 0.2, 0.8))
    vdd = CORNERS[corner][1]
    t_more = T_EDGE + max(SLEWS_NS) * 1e-9 * RAMP + T_EVAL
    fall = t_more + T_LATER
    stop = fall + max(SLEWS_NS) * 1e-9 * RAMP + T_SETTLE
    ramp = f"sl*{RAMP:.6f}"
    clk = f"pwl(0 0 {T_EDGE:g} 0 {{{T_EDGE:g}+{ramp}}} {{vdd}} {fall:g} {{vdd}} {{{fall:g}+{ramp}}} 0)"
    named = [*scenario.before, *scenario.with_rise, *scenario.later]
    if not set(named) | set(scenario.released) <= set(c.inputs) or len(set(named)) != len(named):
        raise CharError(f"{c.name} {scenario.name}: an unknown pin, or a pin asserted twice")
    if not set(scenario.released) <= set(named):
        raise CharError(f"{c.name} {scenario.name}: a pin released that was never asserted")
    if scenario.before and not static_inputs(c):
        raise CharError(f"{c.name} {scenario.name}: an input asserted in precharge is not a legal state of a "
                        "footless cell")

    def source(p):
        rest, on = _rest(c, p), _asserted(c, p)
        if p in scenario.before:
            points = [f"0 {on}"]
        elif p in scenario.with_rise:
            points = [f"0 {rest}", f"{T_EDGE:g} {rest}", f"{{{T_EDGE:g}+{ramp}}} {on}"]
        elif p in scenario.later:
            points = [f"0 {rest}", f"{t_more:g} {rest}", f"{t_more + T_LATER_EDGE:g} {on}"]
        else:
            return rest
        if p in scenario.released:
            points += [f"{fall:g} {on}", f"{{{fall:g}+{ramp}}} {rest}"]
        return "pwl(" + " ".join(points) + ")"

    lines = [f"* {c.name} CLK to Y at {corner}, {scenario.name}", *head(corner, netlist, c.name), ".param sl=0.1n cl=1f",
             *_dut(c), "Cl y 0 {cl}", f"Vclk clk 0 {clk}"]
    lines += [f"V{p.lower()} {p.lower()} 0 {source(p)}" for p in c.inputs]
    lines += [f".tran 5p {stop:g}"]
    # Energy beyond leakage, VDD's only: the rise window less the evaluated state's leakage and the load's
    # C VDD^2, the fall window less the precharged state's leakage. Each leakage is the mean over the last
    # LEAD of its window; Y there and the drift between the halves of it go to the settle check.
    rise_lead, fall_lead = t_more - LEAD, stop - LEAD
    half = LEAD / 2
    lines += _loop([f"meas tran dr trig v(clk) val={v50} rise=1 targ v(y) val={v50} rise=1",
                    f"meas tran tr trig v(y) val={v20} rise=1 targ v(y) val={v80} rise=1",
                    f"meas tran df trig v(clk) val={v50} fall=1 targ v(y) val={v50} fall=1",
                    f"meas tran tf trig v(y) val={v80} fall=1 targ v(y) val={v20} fall=1",
                    "let p_vdd = -v(vdd) * i(vdd)",
                    f"meas tran er integ p_vdd from={T_EDGE:g} to={t_more:g}",
                    f"meas tran ef integ p_vdd from={fall:g} to={stop:g}",
                    f"meas tran pe avg p_vdd from={rise_lead:g} to={t_more:g}",
                    f"meas tran pp avg p_vdd from={fall_lead:g} to={stop:g}",
                    f"meas tran pe1 avg p_vdd from={rise_lead:g} to={rise_lead + half:g}",
                    f"meas tran pe2 avg p_vdd from={rise_lead + half:g} to={t_more:g}",
                    f"meas tran pp1 avg p_vdd from={fall_lead:g} to={fall_lead + half:g}",
                    f"meas tran pp2 avg p_vdd from={fall_lead + half:g} to={stop:g}",
                    f"meas tran yr find v(y) at={rise_lead:g}",
                    f"meas tran yf find v(y) at={fall_lead:g}",
                    f"let eri = er - pe * {t_more - T_EDGE:g} - load_f * {vdd * vdd:g}",
                    f"let efi = ef - pp * {stop - fall:g}",
                    f"let sr = (pe1 - pe2) * {t_more - T_EDGE:g}",
                    f"let sf = (pp1 - pp2) * {stop - fall:g}"],
                   'echo "point $&i $&j $&dr $&tr $&df $&tf $&eri $&efi $&yr $&yf $&sr $&sf"')
    return lines


def settled(c, what, level, rail, vdd, energy=None, drift=0.0):
    """Raises CharError unless Y lies within SETTLE_V of VDD from its rail before the leakage window and,
    for an energy, the supply is flat there: the two halves' mean powers, times the window the leakage is
    subtracted over, differ by at most SETTLE_E of the energy plus SETTLE_FLOOR_J. A negative energy is
    an error."""
    if abs(level - rail) > SETTLE_V * vdd:
        raise CharError(f"{c.name} {what}: Y at {level:.4g} V before the leakage window, not within "
                        f"{SETTLE_V:.0%} of VDD of {rail:g} V")
    if energy is None:
        return
    if energy < 0:
        raise CharError(f"{c.name} {what}: negative internal energy {energy:.4g} J")
    if abs(drift) > SETTLE_E * abs(energy) + SETTLE_FLOOR_J:
        raise CharError(f"{c.name} {what}: the supply still moves in the leakage window ({drift:.3g} J over "
                        f"the energy window against {energy:.3g} J)")


def states(c):
    """The three leakage states: (Liberty when, CLK level, the asserted pin or None)."""
    first = c.inputs[0]

    def term(p, asserted):
        high = asserted != c.active_low(p)
        return p if high else f"!{p}"
    rest = " & ".join(term(p, False) for p in c.inputs)
    fired = " & ".join(term(p, p == first) for p in c.inputs)
    return [(f"!CLK & {rest}", 0, None), (f"CLK & {rest}", 1, None), (f"CLK & {fired}", 1, first)]


def static_deck(c, corner, netlist):
    """Leakage in each state: DC, with N started high (the keeper holds it there in evaluation); N is
    printed, so that an operating point in the wrong state fails."""
    vdd = CORNERS[corner][1]
    lines = [f"* {c.name} leakage at {corner}", *head(corner, netlist, c.name), *_dut(c), ".nodeset v(xdut.n)={vdd}"]
    lines += [f"V{p.lower()} {p.lower()} 0 dc {_rest(c, p)}" for p in ["CLK", *c.inputs]]
    ctl = [".control"]
    for k, (when, clk, pin) in enumerate(states(c)):
        ctl.append(f"alter vclk dc = {vdd if clk else 0}")
        for p in c.inputs:
            level = _asserted(c, p) if p == pin else _rest(c, p)
            ctl.append(f"alter v{p.lower()} dc = {vdd if level == '{vdd}' else 0}")
        ctl += ["op", "let leak = -i(vdd) * v(vdd) * 1e12", f'echo "leak {k} $&leak"',
                "let node = v(xdut.n)", f'echo "node {k} $&node"']
    ctl.append(".endc")
    return lines + ctl + [".end"]


def cap_deck(c, pin, corner, netlist):
    """Charge drawn from the pin's source over a swing from 0 to VDD in 0.1 ns; the others at rest, CLK low
    (CLK itself: the inputs at rest)."""
    lines = [f"* {c.name} {pin} capacitance at {corner}", *head(corner, netlist, c.name), *_dut(c), "Cl y 0 1f"]
    for p in ["CLK", *c.inputs]:
        if p == pin:
            lines.append(f"V{p.lower()} {p.lower()} 0 pwl(0 0 1n 0 1.1n {{vdd}})")
        else:
            lines.append(f"V{p.lower()} {p.lower()} 0 {_rest(c, p) if p != 'CLK' else '0'}")
    lines += [".tran 1p 3n", ".control", "run", f"meas tran q integ i(v{pin.lower()}) from=0.9n to=2.9n",
              f"let cap = -q / {CORNERS[corner][1]} * 1e12", 'echo "cap $&cap"', ".endc", ".end"]
    return lines


POINT = re.compile(r"^point (\d+) (\d+) ((?:\S+ ?)+)$")


def ngspice(lines, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    try:
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise CharError(f"{folder}: ngspice did not finish: {e}") from e
    (folder / "run.log").write_text(p.stdout + p.stderr)
    if p.returncode:
        raise CharError(f"{folder}: ngspice exit {p.returncode}")
    return p.stdout


def read_points(text, width, where):
    """{(i, j): [values]} of every point, each exactly once with width numbers."""
    out = {}
    for line in text.splitlines():
        m = POINT.match(line.strip())
        if not m:
            continue
        key = (int(m.group(1)), int(m.group(2)))
        try:
            values = [float(v) for v in m.group(3).split()]
        except ValueError as e:
            raise CharError(f"{where}: point {key} unparsed: {line.strip()}") from e
        if key in out or len(values) != width:
            raise CharError(f"{where}: point {key} repeated or with {len(values)} values")
        out[key] = values
    want = {(i, j) for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF))}
    if set(out) != want:
        raise CharError(f"{where}: points without a value: {sorted(want - set(out))}")
    return out


def grid(points, k, scale=1e9):
    return [[points[(i, j)][k] * scale for j in range(len(LOADS_PF))] for i in range(len(SLEWS_NS))]


def worst(tables):
    """Elementwise largest of several tables of one shape."""
    if not tables:
        raise CharError("no table to take the worst of")
    return [[max(t[i][j] for t in tables) for j in range(len(tables[0][0]))] for i in range(len(tables[0]))]


def read_named(text, key, count, where):
    out = {}
    for line in text.splitlines():
        f = line.split()
        if len(f) == 3 and f[0] == key:
            try:
                out[int(f[1])] = float(f[2])
            except ValueError as e:
                raise CharError(f"{where}: {key} unparsed: {line.strip()}") from e
    if sorted(out) != list(range(count)):
        raise CharError(f"{where}: {key} values {sorted(out)}, expected {count}")
    return [out[k] for k in range(count)]


CLK_KEYS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def characterise(c, corner, netlist, work, budget=None):
    """Every figure of the cell at the corner; figures as ifdyn.char.liberty.cell takes them."""
    budget = budget or Budget(budget_for(c))
    work = Path(work)
    vdd = CORNERS[corner][1]
    n = len(SLEWS_NS) * len(LOADS_PF)
    data, first = {}, []
    for members in classes(c):
        pin = members[0]
        budget.take(n, f"{c.name} {pin} to Y")
        where = work / f"data_{pin}"
        pts = read_points(ngspice(data_deck(c, pin, corner, netlist), where), 5, where)
        for (i, j), values in sorted(pts.items()):
            settled(c, f"{pin} to Y point {i} {j}", values[2], vdd, vdd, values[3], values[4])
        table = {"cell_rise": grid(pts, 0), "rise_transition": grid(pts, 1), "rise_power": grid(pts, 3, 1e12)}
        for p in members:
            data[p] = table
        first.append(pin)

    # CLK to Y: timing is the worst over every class and side state; energy is that of each class's first
    # state, the slowest, which the vectors hold.
    timing, energy = [], []
    for pin in first:
        for k, scenario in enumerate(scenarios(c, pin)):
            budget.take(n, f"{c.name} CLK to Y, {scenario.name}")
            where = work / f"clk_{scenario.name}"
            pts = read_points(ngspice(clk_deck(c, scenario, corner, netlist), where), 10, where)
            for (i, j), v in sorted(pts.items()):
                dr, tr, df, tf, eri, efi, yr, yf, sr, sf = v
                point = f"point {i} {j}"
                settled(c, f"CLK to Y rise, {scenario.name}, {point}", yr, vdd, vdd, eri, sr)
                settled(c, f"CLK to Y fall, {scenario.name}, {point}", yf, 0.0, vdd, efi, sf)
            timing.append({key: grid(pts, m) for m, key in enumerate(CLK_KEYS)})
            if k == 0:
                energy.append({"rise_power": grid(pts, 4, 1e12), "fall_power": grid(pts, 5, 1e12)})
    clk = {key: worst([t[key] for t in timing]) for key in CLK_KEYS}
    clk.update({key: worst([e[key] for e in energy]) for key in ("rise_power", "fall_power")})

    from . import constraints, passive
    cons = constraints.characterise(c, corner, netlist, work, budget, ngspice)
    passives = passive.characterise(c, corner, netlist, work, budget, ngspice)

    budget.take(3, f"{c.name} leakage")
    where = work / "static"
    text = ngspice(static_deck(c, corner, netlist), where)
    leak = read_named(text, "leak", 3, where)
    for k, (level, (when, clk_level, pin)) in enumerate(zip(read_named(text, "node", 3, where), states(c))):
        rail = 0.0 if pin else vdd
        if abs(level - rail) > NODE_V * vdd:
            raise CharError(f"{c.name} leakage state {when}: N at {level:.4g} V, not within {NODE_V:.0%} of "
                            f"VDD of {rail:g} V")
    caps = {}
    for pin in ["CLK", *c.inputs]:
        budget.take(1, f"{c.name} {pin} capacitance")
        where = work / f"cap_{pin}"
        caps[pin] = read_named_single(ngspice(cap_deck(c, pin, corner, netlist), where), "cap", where)
    return {"data": data, "clk": clk, "caps": caps, "max_load": LOADS_PF[-1], "constraints": cons,
            "passive": passives,
            "leakage": [(when, v) for (when, _, _), v in zip(states(c), leak)], "runs": budget.used,
            "budget": budget.limit}


def read_named_single(text, key, where):
    for line in text.splitlines():
        f = line.split()
        if len(f) == 2 and f[0] == key:
            try:
                return float(f[1])
            except ValueError as e:
                raise CharError(f"{where}: {key} unparsed: {line.strip()}") from e
    raise CharError(f"{where}: no {key} value")
