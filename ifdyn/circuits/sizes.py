"""Device sizes of the wide-OR domino cells at 1.2 V, in nm. One table, read by every family.

Legs and the output inverter's NMOS share the NMOS band; the precharge, keeper and the inverter's PMOS
sit in the PMOS band, which holds at most 1.1 um of width a finger. The SFLD keeper is W = 0.30 um,
L = Gat.a. Its window [K_min, K_max] comes from the windows study, which is not built yet.

DFD and DPD: the runs that chose these sizes are in doc/cells.md (schematic sweeps, then the extracted
cells through the benches of ifdyn/benches.py).
"""
LEG_W = 500
L_MIN = 130
PRE_W = 840
KEEPER_W = 300
INV_P_W = 840
INV_N_W = 500

# DIODE-FOOTED
DFD_DIODE_W = 300
DFD_MIRROR_W = 500       # one finger of the mirror from F onto N
DFD_MIRROR_FINGERS = 8
DFD_FEEDBACK_W = 500     # empties F once Y has risen
DFD_PRE_W = 700
DFD_KEEPER_W = 150
DFD_KEEPER_L = 1000
DFD_INV_P_W = 750        # a finger; two fingers
DFD_INV_P_FINGERS = 2
DFD_INV_N_W = 150        # high-skew inverter: Y rises early on a falling N

# DIODE-PARTITIONED
# Chosen from the schematic sweep in reports/dpd_sizing.md (doc/cells.md gives the reasons). PMOS fingers
# stay at 0.73 um or less, so that the poly line carrying Y clears the output stage.
DPD_LEG_W = 500
DPD_DIODE_W = 300
DPD_MIRROR_W = 500       # one finger; each partition has its own mirror
DPD_MIRROR_FINGERS = 6
DPD_FEEDBACK_W = 300
DPD_PRE_W = 730          # a finger
DPD_PRE_FINGERS = 2
DPD_KEEPER_W = 150
DPD_KEEPER_L = 1000
DPD_INV_P_W = 730        # a finger
DPD_INV_P_FINGERS = 2
DPD_INV_N_W = 150

# CURRENT-COMPARISON
# A latched input held through precharge leaves X low, and at the sweep's sizes EVAL recharged it too
# slowly (CLK to Y 0.517 ns extracted, tt). Narrower legs, cuts, diodes and mirror unload A and N and keep
# the diode to mirror ratio that the noise limit needs. The lighter N lets PRE return to 0.5 um.
CCD_LEG_W = 150
CCD_EVAL_W = 600
CCD_CUT = "n"
CCD_CUT_W = 200          # each cut finger; equal to the diode finger it shares a diffusion with
CCD_DIS_W = 300
CCD_DIODE_W = 200        # each diode finger
CCD_DIODE_FINGERS = 2
CCD_MIRROR_W = 300
CCD_MIRROR_FINGERS = 1
CCD_PRE_W = 500
CCD_KEEPER_W = 300       # each of the two in series
CCD_KEEPER_L = 130
CCD_INV_P_W = 840
CCD_INV_N_W = 150        # high-skew inverter: Y rises early on a falling N
CCD_CLOCK_P_W = 500
CCD_CLOCK_N_W = 300
