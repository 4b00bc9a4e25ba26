"""Standard footless domino OR (the domino paper, Fig. 1): precharge PMOS, one NMOS leg an input,
a PMOS keeper gated by the output, and the output inverter. Y = CLK & (A0 | ... | An-1)."""
from .base import Circuit, Device, cell_name
from . import sizes as S


def output_stage(keeper_l=S.L_MIN):
    return [
        Device("PRE", "pmos", "N", "CLK", "VDD", S.PRE_W, S.L_MIN, "precharge"),
        Device("KEEP", "pmos", "N", "Y", "VDD", S.KEEPER_W, keeper_l, "keeper"),
        Device("INVP", "pmos", "Y", "N", "VDD", S.INV_P_W, S.L_MIN, "inv"),
        Device("INVN", "nmos", "Y", "N", "VSS", S.INV_N_W, S.L_MIN, "inv"),
    ]


def legs(fanin, foot):
    return [Device(f"LEG{i}", "nmos", "N", f"A{i}", foot, S.LEG_W, S.L_MIN, "leg") for i in range(fanin)]


def circuit(fanin, drive=1):
    if fanin < 2:
        raise ValueError("fan-in must be at least 2")
    inputs = [f"A{i}" for i in range(fanin)]
    return Circuit(cell_name("sfld", fanin, drive), "sfld", fanin, inputs,
                   legs(fanin, "VSS") + output_stage(), foot="VSS")
