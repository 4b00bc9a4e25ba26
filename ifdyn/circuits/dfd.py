"""Diode-footed domino OR (the domino paper section 6, after Mahmoodi and Roy): the legs end on the
foot node F; a diode-connected NMOS (DIODE) holds F to VSS, and a mirror NMOS (MIRROR0..3, four
fingers in parallel), gated by F, pulls N down once a leg conducts (the current feedback). Precharge
and inverter as SFLD; the keeper is long (sizes.DFD_KEEPER_L), see sizes.py."""
from .base import Circuit, Device, cell_name
from . import sizes as S
from .sfld import legs, output_stage


def circuit(fanin, drive=1):
    if fanin < 2:
        raise ValueError("fan-in must be at least 2")
    inputs = [f"A{i}" for i in range(fanin)]
    foot = [
        Device("DIODE", "nmos", "F", "F", "VSS", S.DIODE_W, S.L_MIN, "diode"),
    ] + [Device(f"MIRROR{k}", "nmos", "N", "F", "VSS", S.MIRROR_W, S.L_MIN, "mirror")
         for k in range(S.MIRROR_FINGERS)]
    return Circuit(cell_name("dfd", fanin, drive), "dfd", fanin, inputs,
                   legs(fanin, "F") + foot + output_stage(S.DFD_KEEPER_L), foot="F")
