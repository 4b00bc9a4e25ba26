"""Device sizes of the wide-OR domino cells at 1.2 V, in nm. One table, read by every family.

Legs and the output inverter's NMOS share the NMOS band (one W); the precharge, keeper and the
inverter's PMOS sit in the PMOS band. The SFLD keeper is W = 0.30 um, L = Gat.a. Its window
[K_min, K_max] comes from the windows study, which is not built yet (signoff/pending
ifdyn:study:windows).

DFD: the diode footer holds the foot node F about one threshold above VSS, so a leg sees only
VDD - V(F) on its gate. In ngspice at ss, 1.08 V, 125 C (probe bench, one leg on of eight, keeper
W/L = 0.30/0.13 um, mirror 0.5 um), N settled at 1.03 V with F at 0.51 V: the keeper won and Y stayed
low. The DFD keeper is therefore long (L = 1 um) and the mirror has four 0.5 um fingers (mirror
ratio 4 to the diode). With these the same bench gave CLK-to-Y 1.68 ns at ss and 0.74 ns at tt
(1.2 V, 25 C), and N held above 1.079 V for 40 ns with all sixteen legs of a fan-in 16 off at ss.
"""
LEG_W = 500
L_MIN = 130
PRE_W = 840
KEEPER_W = 300
INV_P_W = 840
INV_N_W = 500
DIODE_W = 500     # DFD diode footer
MIRROR_W = 500    # DFD current mirror from the foot node onto N, one finger
MIRROR_FINGERS = 4
DFD_KEEPER_L = 1000
