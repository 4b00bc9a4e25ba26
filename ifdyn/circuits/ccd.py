"""Current-comparison domino OR (the domino paper section 8, after Peiravi and Asyaei): a first stage in
which the active-low inputs pull node A up through their PMOS legs while diode-connected NMOS fingers
(DIODE0, ...) hold it, and a second stage, a footless domino of one leg, in which MIRROR (gated by A)
discharges N. A is predischarged by DIS while CLK is low. The keeper is two PMOS in series, KEEPY gated by Y and KEEPA
gated by A, so that it weakens as soon as A rises.

The reference shares a clock inverter and a reference circuit among many gates; this cell stands alone.
It inverts CLK itself (CKP, CKN), and the mirror ratio is set by the sizes of the diode fingers and
MIRROR, not by a reference current.

The reference lets the first stage draw current through the diode for the rest of evaluation once an
input has fallen. Two ways of cutting it are built (`cut`), and reports/ccd_sizing.md compares them:
  "y": CUT, a PMOS gated by Y in series with EVAL, stops it once Y has risen; Y then stays high because
       N has no pull-up left (KEEPY is off) and MIRROR keeps it low while A decays.
  "n": CUTN, an NMOS gated by N under each diode finger (DIODEk A->Dk, CUTNk Dk->VSS), stops it once N
       has fallen; A then rises to VDD through the conducting leg, which holds MIRROR fully on. It is
       monotonic: N only falls in evaluation, so CUTN only turns off. It feeds back: as N falls, the
       diode lets go of A and the mirror pulls N harder.
  "none": the reference.
The library's cell is "n" (ifdyn/circuits/sizes.py); ifdyn/layout/ccd.py draws that variant only."""
from dataclasses import dataclass, replace

from .base import Circuit, Device, cell_name
from . import sizes as S


@dataclass(frozen=True)
class Sizes:
    leg_w: int = S.CCD_LEG_W
    eval_w: int = S.CCD_EVAL_W
    cut: str = S.CCD_CUT               # "y", "n" or "none" (the reference)
    cut_w: int = S.CCD_CUT_W           # each CUT or CUTN finger
    dis_w: int = S.CCD_DIS_W
    diode_w: int = S.CCD_DIODE_W       # each diode finger
    diode_fingers: int = S.CCD_DIODE_FINGERS
    mirror_w: int = S.CCD_MIRROR_W
    mirror_fingers: int = S.CCD_MIRROR_FINGERS
    pre_w: int = S.CCD_PRE_W
    keeper_w: int = S.CCD_KEEPER_W
    keeper_l: int = S.CCD_KEEPER_L
    inv_p_w: int = S.CCD_INV_P_W
    inv_n_w: int = S.CCD_INV_N_W
    clock_p_w: int = S.CCD_CLOCK_P_W
    clock_n_w: int = S.CCD_CLOCK_N_W


def circuit(fanin, drive=1, sizes=None, **changes):
    if fanin < 2:
        raise ValueError("fan-in must be at least 2")
    z = replace(sizes or Sizes(), **changes)
    L = S.L_MIN
    inputs = [f"A{i}_N" for i in range(fanin)]
    # FIRST STAGE
    if z.cut not in ("y", "n", "none"):
        raise ValueError(f"cut must be 'y', 'n' or 'none', not {z.cut!r}")
    top = "X1" if z.cut == "y" else "VDD"
    devices = [Device("CUT", "pmos", "X1", "Y", "VDD", z.cut_w, L, "cut")] if z.cut == "y" else []
    devices.append(Device("EVAL", "pmos", "X", "CLKB", top, z.eval_w, L, "evaluation"))
    devices += [Device(f"LEG{i}", "pmos", "A", pin, "X", z.leg_w, L, "leg") for i, pin in enumerate(inputs)]
    devices.append(Device("DIS", "nmos", "A", "CLKB", "VSS", z.dis_w, L, "predischarge"))
    for k in range(z.diode_fingers):
        if z.cut == "n":
            devices += [Device(f"DIODE{k}", "nmos", "A", "A", f"D{k}", z.diode_w, L, "diode"),
                        Device(f"CUTN{k}", "nmos", f"D{k}", "N", "VSS", z.cut_w, L, "cut")]
        else:
            devices.append(Device(f"DIODE{k}", "nmos", "A", "A", "VSS", z.diode_w, L, "diode"))
    # SECOND STAGE
    devices += [Device(f"MIRROR{k}", "nmos", "N", "A", "VSS", z.mirror_w, L, "mirror")
                for k in range(z.mirror_fingers)]
    devices += [Device("PRE", "pmos", "N", "CLK", "VDD", z.pre_w, L, "precharge"),
                Device("KEEPY", "pmos", "K", "Y", "VDD", z.keeper_w, z.keeper_l, "keeper"),
                Device("KEEPA", "pmos", "N", "A", "K", z.keeper_w, z.keeper_l, "keeper"),
                Device("INVP", "pmos", "Y", "N", "VDD", z.inv_p_w, L, "inv"),
                Device("INVN", "nmos", "Y", "N", "VSS", z.inv_n_w, L, "inv"),
                Device("CKP", "pmos", "CLKB", "CLK", "VDD", z.clock_p_w, L, "clock"),
                Device("CKN", "nmos", "CLKB", "CLK", "VSS", z.clock_n_w, L, "clock")]
    return Circuit(cell_name("ccd", fanin, drive), "ccd", fanin, inputs, devices, foot="VSS")
