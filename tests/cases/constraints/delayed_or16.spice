* A behavioural stand-in with the ports of ifdyn_ccd_or16_1, for the constraint tests (tests/test_constraints.py).
* Y is high while CLK is above 0.6 V and A0_N, delayed by 0.23 ns, is below it; the other inputs do nothing.
* So a release of A0_N (rising) must cross 0.6 V at least 0.23 ns before CLK rises through it, and an assertion
* (falling) may cross up to 0.23 ns before CLK falls through it: setup 0.23 ns, hold -0.23 ns, at every slew.
.subckt ifdyn_ccd_or16_1 CLK A0_N A1_N A2_N A3_N A4_N A5_N A6_N A7_N A8_N A9_N A10_N A11_N A12_N A13_N A14_N A15_N Y VDD VSS
T1 A0_N VSS a0d VSS Z0=50 TD=0.23n
R1 a0d VSS 50
B1 Y VSS V = 0.3 * (1 + tanh(500 * (v(CLK, VSS) - 0.6))) * (1 - tanh(500 * (v(a0d, VSS) - 0.6)))
.ends ifdyn_ccd_or16_1
