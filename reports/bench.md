# Cell-limit benches

Run: `signoff run signoff/ifdyn.toml` and `signoff run signoff/ifdyn_study.toml` (signoff 1.6c),
2026-12-22, on the extracted netlists of the commit that adds the CCD OR16 and the footless OR16 to the
library, with the views of `make views`. Values below are read from each run's spec/values.csv. The decks are
benches/CELL_{clk,noise,hold}.sp, written by ifdyn/benches.py.

Every bench drives Y into four extracted sg13g2_inv_1 inputs with 50 ps edges. The CLK bench asserts
each input in turn with the rising clock, twice (from rest and after an evaluation), and every value is
judged, so "worst" is the worst over inputs and cycles.

| cell | figure | limit | tt 1.2 V 25 C | ss 1.08 V 125 C | ss 1.08 V -40 C | fs 1.32 V 125 C |
|---|---|---|---|---|---|---|
| ifdyn_sfld_or8_1 | CLK to Y, worst | at most 0.5 ns (tt), 1.0 ns (ss) | 0.127 ns | 0.200 ns | 0.198 ns | |
| ifdyn_sfld_or8_1 | precharge to 0.9 VDD | at most 0.25 ns (ss) | | 0.117 ns | | |
| ifdyn_sfld_or8_1 | DC input level rejected | at least 0.40 V | 0.567 V | 0.529 V | | |
| ifdyn_sfld_or8_1 | keeper hold margin | at least 0.10 V (fs) | | | | 0.682 V |
| ifdyn_sfld_or16_1 | CLK to Y, worst | at most 0.5 ns (tt), 1.0 ns (ss) | 0.153 ns | 0.246 ns | 0.246 ns | |
| ifdyn_sfld_or16_1 | precharge to 0.9 VDD | at most 0.25 ns (ss) | | 0.168 ns | | |
| ifdyn_sfld_or16_1 | DC input level rejected | at least 0.40 V | 0.513 V | 0.479 V | | |
| ifdyn_sfld_or16_1 | keeper hold margin | at least 0.10 V (fs) | | | | 0.682 V |
| ifdyn_dfd_or8_1 | CLK to Y, worst | at most 0.5 ns (tt), 1.0 ns (ss) | 0.455 ns | 0.896 ns | no evaluation in 10 ns (pending) | |
| ifdyn_dfd_or8_1 | precharge to 0.9 VDD | at most 0.25 ns (ss) | | 0.198 ns | | |
| ifdyn_dfd_or8_1 | DC input level rejected | at least 0.40 V | 0.598 V or more | 0.538 V | | |
| ifdyn_dfd_or8_1 | keeper hold margin | at least 0.10 V (fs) | | | | 0.594 V |
| ifdyn_dpd_or16_1 | CLK to Y, worst | at most 0.5 ns (tt), 1.0 ns (ss) | 0.738 ns (pending) | 1.482 ns (pending) | no evaluation in 10 ns (pending) | |
| ifdyn_dpd_or16_1 | precharge to 0.9 VDD | at most 0.25 ns (ss) | | 0.200 ns | | |
| ifdyn_dpd_or16_1 | DC input level rejected | at least 0.40 V | 0.598 V or more | 0.538 V | | |
| ifdyn_dpd_or16_1 | keeper hold margin | at least 0.10 V (fs) | | | | 0.589 V |
| ifdyn_ccd_or16_1 | CLK to Y, worst | at most 0.5 ns (tt), 1.0 ns (ss) | 0.481 ns | 0.772 ns | 0.808 ns | |
| ifdyn_ccd_or16_1 | precharge to 0.9 VDD | at most 0.25 ns (ss) | | 0.208 ns | | |
| ifdyn_ccd_or16_1 | DC input level rejected | at least 0.40 V | 0.466 V | 0.413 V | | |
| ifdyn_ccd_or16_1 | keeper hold margin | at least 0.10 V (fs) | | | | 0.646 V |

Notes on reading the table:
- The noise search stops at VDD/2, so 0.598 V at tt means every level up to the top of the search
  passed.
- The DPD's CLK to Y at ss 125 C is read from that run's run.log, because signoff voids the ss row when
  its -40 C run gives no value, and keeps no figure of the row in values.csv.
- The hold margin is the lowest V(N) over 200 ns less the switching point of a replica of the output
  inverter (its devices as the circuit sizes them, DC), so the limit holds N at the switching point plus
  0.10 V. signoff notes the replica as kit devices that are in no layout.
- The DFD figures at ss between -40 C and 125 C come from `signoff sim signoff/ifdyn.toml dfd_or8_clk
  --corner ss --at temp=...`: 6.26 ns at 0 C, 3.14 ns at 25 C, 1.12 ns at 100 C, 1.02 ns at 110 C,
  0.97 ns at 115 C; at -20 C and -40 C Y did not rise within 10 ns. At tt it gave 0.71 ns at -40 C and
  0.53 ns at 0 C. doc/cells.md turns these into the operating range.
- The DPD figures away from 25 C and 125 C come from `signoff sim signoff/ifdyn.toml dpd_or16_clk` in the
  same way: at tt 1.16 ns at -40 C, 0.86 ns at 0 C, 0.54 ns at 85 C and 0.46 ns at 125 C; at ss 2.19 ns
  at 85 C, and no rise of Y within 10 ns at 0 C.

## The CCD OR16 against the footless OR16 and the kit's tree

Run: `make energy` (`signoff extract signoff/ifdyn.toml` of the cells, sg13g2_nor4_1, sg13g2_nand4_1 and
sg13g2_inv_1, then `python -m ifdyn.studies.energy`), 2026-12-22, on the same commit; the generated table is
reports/ccd_energy.md. tt 1.2 V 25 C, 200 MHz, 50 ps edges, Y on four extracted sg13g2_inv_1. A domino
cell's first input asserts with each rising CLK and returns to rest as CLK falls; the tree's A0 rises
and falls once a cycle. The CLK pin's energy is VDD times the charge the clock source delivers.

| design | to Y | from VDD | CLK pin | a cycle | idle cycle | hold leakage |
|---|---|---|---|---|---|---|
| ifdyn_ccd_or16_1 | 0.481 ns (CLK) | 78.36 fJ | 6.12 fJ | 84.48 fJ (1.55x) | 10.18 fJ | 0.419 nW (0.39x) |
| ifdyn_sfld_or16_1 | 0.152 ns (CLK) | 58.12 fJ | 3.23 fJ | 61.36 fJ (1.13x) | 2.40 fJ | 0.396 nW (0.37x) |
| kit tree, 4 sg13g2_nor4_1 into sg13g2_nand4_1 | 0.090 ns (A0) | 54.39 fJ | | 54.39 fJ | 0.01 fJ | 1.064 nW |

The idle cycle is a cycle of CLK with every input at rest; hold leakage is the mean VDD power over the
last 20 ns of 40 ns in evaluation with the inputs at rest (the tree: inputs low). The CCD draws 1.55
times the tree's energy and 1.38 times the footless OR16's. An idle cycle costs it 10.2 fJ against the
footless cell's 2.4 fJ; by the circuit (this split was not measured), its CLK pin drives three gates
(CKP, CKN, PRE) against one, and its own clock inverter moves CLKB onto EVAL and DIS every cycle. It is the library's cell for static inputs that may change
while CLK is low, not its least-energy OR: for monotonic inputs the footless OR16 is cheaper and three
times faster. doc/cells.md has the circuit choices behind these figures.

Check against a hand figure: in the same run, 10 fF more on the CCD's Y added 16.14 fJ to its cycle,
against C VDD^2 = 14.40 fJ (`make energy` fails outside a factor of 1.5, and tests/test_energy.py holds
the same check on the schematic).

## Second simulation

The noise figure was checked by a simulation of another kind (tests/test_bench_second_sim.py, run in
every `make test`): a DC sweep of the input level on the SFLD OR8 schematic at tt, read where Y crosses
10 % of VDD, against the noise bench's bisection on the same schematic. On 2026-12-22 the bench gave
0.5672 V and the DC sweep 0.5671 V; the test allows 10 %. The measurement logic of every deck is tested
on stand-in cells of known behaviour, of both pin senses, in tests/test_benches.py.
