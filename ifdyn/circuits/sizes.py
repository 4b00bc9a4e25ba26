"""Device sizes of the wide-OR domino cells at 1.2 V, in nm. One table, read by every family.

Legs and the output inverter's NMOS share the NMOS band (one W); the precharge, keeper and the
inverter's PMOS sit in the PMOS band. The keeper is the weakest PMOS the kit allows (W = Act.a
rounded up to 0.30 um, L = Gat.a): its window [K_min, K_max] comes from the windows study, which is
not built yet (signoff/pending ifdyn:study:windows).
"""
LEG_W = 500
L_MIN = 130
PRE_W = 840
KEEPER_W = 300
INV_P_W = 840
INV_N_W = 500
DIODE_W = 500     # DFD diode footer
MIRROR_W = 500    # DFD current mirror from the foot node onto N
