"""Side states of a domino cell's CLK arcs, and the CLK arcs that a vector list shows.

A side state counts the inputs around one CLK edge: those asserted before it and still asserted after it
(held), and those that move with it (asserting on the rise, releasing on the fall). signoff's arcs check
simulates, of each arc, only the vector transitions that move the fewest pins, so in every cell's
`vectors` those transitions must be the slowest legal state, which is the one the Liberty table holds.
"""
from dataclasses import dataclass


class VectorError(Exception):
    """A vector names an unknown pin or level, or an arc has no transition or the wrong fewest-pin state."""


@dataclass(frozen=True)
class Side:
    held: int
    moving: int


@dataclass(frozen=True)
class Scenario:
    """One CLK table's stimulus: inputs asserted from the start (through precharge), asserting on CLK's
    rise, asserting later in evaluation once Y has settled, and releasing on CLK's fall."""
    name: str
    before: tuple = ()
    with_rise: tuple = ()
    later: tuple = ()
    released: tuple = ()

    @property
    def rise(self):
        return Side(held=len(self.before), moving=len(self.with_rise))

    @property
    def fall(self):
        asserted = len(self.before) + len(self.with_rise) + len(self.later)
        return Side(held=asserted - len(self.released), moving=len(self.released))


def static_inputs(c):
    """Inputs may sit asserted while CLK is low: a clocked device (role evaluation) isolates the legs."""
    return bool(c.role("evaluation"))


def classes(c):
    """Input pins in classes of identical legs (kind, W, L); the first pin of each class is simulated."""
    out = {}
    for leg in c.role("leg"):
        out.setdefault((leg.kind, leg.w, leg.l), []).append(leg.g)
    return list(out.values())


def slowest(c):
    """The slowest legal side state of Y rising with CLK and of Y falling with it.

    Footless and diode-footed cells: one input asserting with CLK, and every input released with CLK's
    fall, since every leg then fights the precharge (7 to 27 % slower than one released, extracted, tt
    and ss). The CCD: one input held asserted through precharge, since EVAL must first recharge X, and
    every input released with the fall (at the earlier sizes 187.5 ps at tt, against 175 ps with the
    inputs held)."""
    n = len(c.inputs)
    if static_inputs(c):
        return {"rise": Side(held=1, moving=0), "fall": Side(held=0, moving=n)}
    return {"rise": Side(held=0, moving=1), "fall": Side(held=0, moving=n)}


def scenarios(c, pin):
    """The CLK tables of one leg class, named by its first pin. The first is the stated slowest state of
    both arcs; the characteriser takes the worst over all of them."""
    others = tuple(p for p in c.inputs if p != pin)
    every = tuple(c.inputs)
    if static_inputs(c):
        return [Scenario(f"held_{pin}", before=(pin,), later=others, released=every),
                Scenario("all_held", before=every)]
    return [Scenario(f"all_released_{pin}", with_rise=(pin,), later=others, released=every),
            Scenario(f"one_released_{pin}", with_rise=(pin,), released=(pin,))]


def _asserted(c, pin, level):
    return level == (0 if c.active_low(pin) else 1)


def arcs(c, vectors):
    """Every vector transition in which CLK moves Y: (arc, pins moved, Side, vector number). Pins start at
    0, as signoff's vectors do; in such a transition every pin the vector names must change, so the count
    of moved pins is the same whichever way it is read."""
    pins = ["CLK", *c.inputs]
    state = dict.fromkeys(pins, 0)

    def y(s):
        return s["CLK"] == 1 and any(_asserted(c, p, s[p]) for p in c.inputs)

    out = []
    for number, vector in enumerate(vectors, 1):
        new, named = dict(state), []
        for word in vector.split():
            if word == "?":
                continue
            name, eq, value = word.partition("=")
            if name not in state or not eq or value not in ("0", "1"):
                raise VectorError(f"{c.name} vector {number}: {word!r} is no pin=0 or pin=1")
            new[name] = int(value)
            named.append(name)
        if new["CLK"] != state["CLK"] and y(new) != y(state):
            arc = "rise" if new["CLK"] else "fall"
            still = [p for p in named if new[p] == state[p]]
            if still:
                raise VectorError(f"{c.name} vector {number}: CLK {arc} names {', '.join(still)} at its own level")
            moved = [p for p in c.inputs if new[p] != state[p]]
            held = [p for p in c.inputs if _asserted(c, p, state[p]) and _asserted(c, p, new[p])]
            out.append((arc, len(named), Side(held=len(held), moving=len(moved)), number))
        state = new
    return out


def fewest(c, vectors):
    """{arc: [(Side, vector number)]}: the transitions of each CLK arc that move the fewest pins."""
    found = arcs(c, vectors)
    out = {}
    for arc in ("rise", "fall"):
        mine = [t for t in found if t[0] == arc]
        if not mine:
            raise VectorError(f"{c.name}: the vectors hold no CLK {arc} that moves Y")
        least = min(t[1] for t in mine)
        out[arc] = [(side, number) for _, count, side, number in mine if count == least]
    return out


def check(c, vectors):
    """Raises VectorError unless the fewest-pin transitions of each CLK arc are the stated slowest state."""
    want = slowest(c)
    for arc, found in fewest(c, vectors).items():
        wrong = [(side, number) for side, number in found if side != want[arc]]
        if wrong:
            side, number = wrong[0]
            raise VectorError(f"{c.name}: CLK {arc} at vector {number} has {side.held} inputs held and "
                              f"{side.moving} moving, not the slowest state ({want[arc].held} held, "
                              f"{want[arc].moving} moving)")
