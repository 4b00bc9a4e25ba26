"""Diode-footed domino OR (the domino paper section 6, after Mahmoodi and Roy): the legs end on the
foot node F; a diode-connected NMOS (DIODE) holds F to VSS, and a mirror NMOS (MIRROR0..7, fingers in
parallel), gated by F, pulls N down once a leg conducts. FEEDBACK, gated by Y, empties F once Y has
risen: the legs then reach VSS through it, and F starts the next cycle at VSS instead of at the
diode's threshold, where the mirror would draw current against the keeper through every later idle
evaluation. The output inverter is skewed for a rising Y (two PMOS fingers, a narrow NMOS)."""
from .base import Circuit, Device, cell_name
from . import sizes as S
from .sfld import legs, output_stage


def circuit(fanin, drive=1):
    if fanin < 2:
        raise ValueError("fan-in must be at least 2")
    inputs = [f"A{i}" for i in range(fanin)]
    foot = [Device("DIODE", "nmos", "F", "F", "VSS", S.DFD_DIODE_W, S.L_MIN, "diode")]
    foot += [Device(f"MIRROR{k}", "nmos", "N", "F", "VSS", S.DFD_MIRROR_W, S.L_MIN, "mirror")
             for k in range(S.DFD_MIRROR_FINGERS)]
    foot.append(Device("FEEDBACK", "nmos", "F", "Y", "VSS", S.DFD_FEEDBACK_W, S.L_MIN, "feedback"))
    stage = output_stage(S.DFD_PRE_W, S.DFD_KEEPER_W, S.DFD_KEEPER_L, S.DFD_INV_P_W, S.DFD_INV_P_FINGERS,
                         S.DFD_INV_N_W)
    return Circuit(cell_name("dfd", fanin, drive), "dfd", fanin, inputs, legs(fanin, "F") + foot + stage, foot="F")
