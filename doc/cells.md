# Cells

The library's cells are wide domino ORs at 1.2 V. Each evaluates while CLK is high and precharges while
it is low. Y is low in precharge and rises in evaluation when an input asserts. Every input of the SFLD,
DFD and DPD must be at rest (low) while CLK is low, because they have no clocked foot. The CCD's inputs
are active low and may take any level while CLK is low (its EVAL is off then); in evaluation they only
fall.

Figures below come from the runs named in reports/bench.md (extracted netlists, Y on four sg13g2_inv_1,
50 ps edges), unless a schematic sweep is named. Figures away from the sign-off's own points (tt 25 C, ss -40 C
and ss 125 C) are from the run before the input landings were drawn, which moved the others by up to 4 %.

## Operating range

| cell | evaluates within the CLK-to-Y limit at | does not |
|---|---|---|
| ifdyn_sfld_or8_1 | tt 1.2 V 25 C (0.13 ns), ss 1.08 V at -40 C and 125 C (0.21 ns) | |
| ifdyn_sfld_or16_1 | tt 1.2 V 25 C (0.16 ns), ss 1.08 V at -40 C and 125 C (0.26 ns) | |
| ifdyn_dfd_or8_1 | tt 1.2 V at 25 C (0.47 ns); ss 1.08 V from about 115 C up (0.97 ns at 115 C, 0.92 ns at 125 C) | ss 1.08 V below about 115 C: 1.02 ns at 110 C, 3.1 ns at 25 C, 6.3 ns at 0 C, no evaluation within 10 ns at -20 C and -40 C; tt 1.2 V at 0 C (0.53 ns) and -40 C (0.71 ns) |
| ifdyn_ccd_or16_1 | tt 1.2 V 25 C (0.48 ns), ss 1.08 V at -40 C (0.80 ns) and 125 C (0.82 ns), each with the input held through precharge, the slower case | |
| ifdyn_dpd_or16_1 | tt 1.2 V at 125 C (0.46 ns) | tt below about 110 C: 0.54 ns at 85 C, 0.75 ns at 25 C, 0.86 ns at 0 C, 1.16 ns at -40 C; ss 1.08 V at every temperature: 1.51 ns at 125 C, 2.19 ns at 85 C, no evaluation within 10 ns at 0 C and -40 C |

The ss -40 C row of the DFD and both CLK-to-Y rows of the DPD stand in signoff/pending
(`ifdyn:spec:dfd_or8_clk_to_y_ss`, `ifdyn:spec:dpd_or16_clk_to_y_tt`, `ifdyn:spec:dpd_or16_clk_to_y_ss`).
Every other cell-limit row passes for all five cells: precharge, DC input noise and the fs keeper hold.
The footless OR16 is the SFLD generator at fan-in 16 with the OR8's sizes; it joined the library so that
the CCD has an extracted footless cell of its fan-in to be compared with.

## Input pins

Every data input is a horizontal Metal1 landing on its gate's poly contact, 0.77 um by 0.26 um. The
length is the kit LEF's Metal2 pitch (0.48 um) plus a Via1's Metal1 with its endcaps (0.29 um), so a
Via1 centred on a vertical Metal2 track fits on every landing at every placement phase, on the flow's
0.42 um tracks as well. Neighbouring legs are 0.51 um apart in the domino cells and 0.57 um in the CCD,
less than a landing, so alternate legs have their pad and landing on a second level 0.44 um away (above
in the domino cells, below in the CCD). The via centres that fit on neighbouring landings then never
share a track, and each input has a track of its own. In the domino cells the last leg, beside the
output stage, is on the lower level. `make pinaccess` checks the landings on both pitches besides
OpenROAD's pin access. The first OR16 pins were 0.16 um strips, on which a Via1's Metal1 does not fit,
so the router reached them with wrong-way jogs.

## ifdyn_sfld_or8_1

Standard footless domino (the domino paper, Fig. 1): eight 0.5 um legs, a 0.84 um precharge PMOS, a
0.30/0.13 um keeper gated by Y and a 0.84/0.5 um output inverter. It meets every limit with wide margin.
Its sizing for least energy is still open with the energy study.

## ifdyn_dfd_or8_1

Diode-footed domino (the domino paper section 6, its reference [2]). The legs end on the foot node F.
DIODE (0.3 um, diode-connected) holds F near its threshold, and MIRROR (eight 0.5 um fingers, gated by F)
pulls N down once a leg conducts.

### Why the first DFD was slow

A leg's current must pass the diode, which sits near its threshold. A leg sees about VDD - V(F) on its
gate and the mirror sees about V(F) (0.54 V at tt on the first landing). With sg13_lv devices the NMOS
threshold is about 0.5 V at tt (1 um / 0.13 um, 1.2 V drain: 7.7 uA at 0.5 V, 24 uA at 0.6 V), so the
mirror runs barely above threshold and the leg with little overdrive. At ss and -40 C two thresholds
come close to the 1.08 V supply. The first landing needed 0.82 ns at tt and did not evaluate at ss -40 C.

### What was changed

Each change was tried first in a schematic sweep of the OR8 (kit models, four sg13g2_inv_1 on Y, 1.5 fF
on N and 1 fF on F for wiring) and then on the extracted cell through the benches.

- The output inverter is skewed for a rising Y: two 0.75 um PMOS fingers and a 0.15 um NMOS, so Y
  starts to rise while N has fallen only part of the way. In the schematic sweep (eight mirror fingers,
  keeper 0.15/1.0 um, precharge 0.5 um) the PMOS width moved tt CLK to Y from 0.556 ns (0.84 um) to
  0.490 ns (1.2 um) and 0.462 ns (1.5 um). A single finger holds at most 1.1 um, hence two.
- The precharge PMOS is 0.7 um. At 0.5 um the precharge took 0.29 ns at ss 125 C in the sweep, past
  the 0.25 ns limit.
- The keeper is narrow (0.15/1.0 um) rather than long and wide, which loads Y less and fights the mirror
  less. Keeper hold at fs 1.32 V 125 C stays at 0.59 V above the switching point.
- The mirror has eight fingers instead of four (schematic, ss 125 C, 1.5 um inverter: 1.02 ns with
  four, 0.90 ns with eight; with a 1.1 um inverter 0.97 ns with eight and 0.96 ns with ten). More
  fingers load N with their drains and gain little.
- FEEDBACK, an NMOS from F to VSS gated by Y, empties F once Y has risen. Without it F stayed at 0.42 V
  after an evaluation, and the eight-finger mirror then drew current against the keeper through every
  later idle evaluation: schematic, tt, 11 ns cycle after an evaluation, 61.7 fJ from VDD without it and
  38.4 fJ with it (the precharge of N is in both). It also gives the legs a full path to VSS once Y is
  up. It costs 0.004 ns at tt in the sweep.
- Options tried and not kept: a clocked reset of F in precharge (needs a clock inverter, 0.80 ns against
  0.84 ns at tt, no evaluation at ss -40 C); a larger F capacitance for charge sharing (0.796 ns with 3 fF
  on F); a weak diode with the feedback device as the foot (0.81 ns, no evaluation at ss -40 C).

No sizing in these sweeps made the cell evaluate at ss 1.08 V -40 C. The limit is the threshold stack
itself, so the DFD is a cell for hot or typical silicon in this process. The runs behind each figure:
the schematic sweeps were ngspice runs of 72, 48, 36 and 24 points, not kept in the repository; the
extracted figures are the signoff runs named in reports/bench.md.

## ifdyn_dpd_or16_1

Diode-partitioned domino (the domino paper section 7, its reference [7]), built on the DFD foot above.
The sixteen legs form four partitions of four. Each partition ends on its own foot node Fp with its own
DIODEp (0.3 um), six mirror fingers (0.5 um each, gated by Fp, from N to VSS) and FEEDBACKp (0.3 um,
gated by Y). N, the precharge, the keeper and the output inverter are shared.

| device | size (W/L, um) | note |
|---|---|---|
| LEG0..LEG15 | 0.5/0.13 | four a partition |
| DIODEp | 0.3/0.13 | diode-connected, one a partition |
| MIRRORp_0..5 | 0.5/0.13 each | gated by Fp |
| FEEDBACKp | 0.3/0.13 | gated by Y, empties Fp after an evaluation |
| PRE0, PRE1 | 0.73/0.13 each | two fingers |
| KEEP | 0.15/1.0 | gated by Y |
| INVP0, INVP1 | 0.73/0.13 each | high-skew output inverter |
| INVN | 0.15/0.13 | |

### Choices the reference leaves open

- The partitions have no keeper and no inverter of their own. Their nodes are foot nodes, held at VSS by
  the diode and by FEEDBACK between evaluations, not precharged, so they never float and there is
  nothing for a local keeper to hold. The only keeper is the main one on N. In the extracted cell at fs
  1.32 V 125 C, N stays at 1.31 V through 200 ns of idle evaluation (hold margin 0.589 V), so the main
  keeper alone holds it.
- The mirror and FEEDBACK of each partition follow the DFD, so an evaluated partition starts the next
  cycle with its foot at VSS.
- The precharge has two fingers. With one finger of 0.5 or 0.7 um the sweep's precharge at ss 125 C
  was 0.35 to 0.60 ns, past the 0.25 ns limit, because N carries all sixteen legs and every partition's
  mirror.
- Every PMOS finger is at most 0.73 um. Y reaches the four FEEDBACK gates over a poly line along the top
  of the cell, which keeps Metal1 across the legs to the N and foot buses and the input landings. The
  line must clear the output stage's gate ends by Gat.b. The line is 21.7 um of 0.13 um GatPoly
  from the keeper to the farthest FEEDBACK gate, about 1.2 kOhm at the kit's 7 Ohm/sq for silicided poly
  (rsh_rsil), which with a few fF of gate and line adds picoseconds to FEEDBACK's turn-on. This is a hand
  estimate: signoff extracts the cell's capacitance only, not its wire resistance.

### Sizing and what it shows

The sweep is `python -m ifdyn.studies.dpd_sizing` (schematic, kit models, Y on four sg13g2_inv_1, 4 fF
of wiring on N and 0.8 fF on each foot node). Its table is reports/dpd_sizing.md, with the benches of
the library (A0 only for CLK to Y) and an energy bench (200 MHz, A0 asserting every cycle). The energy
is the cell's own: what VDD supplies plus VDD times the net charge the CLK source delivers from the start
of its rise to the start of its fall, with the four loads on their own supply. tests/test_dpd_sizing.py
checks it against a hand figure (100 fF added to N is charged once a cycle, C VDD^2 = 144 fJ).

No point of either grid meets 0.5 ns at tt or 1.0 ns at ss. Six mirror fingers and 0.73 um inverter
fingers give the fastest CLK to Y that the layout can draw, and with six mirror fingers only the two
0.73 um precharge fingers meet the precharge limit. That point was chosen (0.751 ns at tt, 1.51 ns at
ss 125 C, 77.6 fJ a cycle on the schematic). Four mirror fingers would save 6 % of the energy and 4 um
of width, at 0.84 ns.

The same sweep runs the one-foot DFD OR16 at the library's DFD sizes: 0.578 ns at tt, 1.15 ns at ss
125 C, 61.0 fJ a cycle. With one input asserting, only its own partition's mirror pulls N down, while N
carries the drains of all sixteen legs and of every partition's mirror. Partitioning the diode foot
therefore costs speed and energy in SG13G2 at 1.2 V rather than saving them, and the DPD OR16 misses
CLK to Y at tt and at ss. Both rows stand in signoff/pending with their figures.

Extracted (reports/bench.md): CLK to Y 0.751 ns at tt and 1.51 ns at ss 125 C; precharge 0.206 ns at
ss; DC input noise 0.724 V at tt and 0.633 V at ss; keeper hold margin 0.589 V at fs.

### Structure study: partition nodes after the reference

The circuit above partitions only the diode foot. The domino paper's section 7 (Diode-Partitioned Domino)
gives each partition of four legs its own inverter and keeper, both at least size, beside a major keeper MK,
and sizes the precharge and keeper devices for the delay. The paper it follows, "Fast Tag Comparator Using
Diode Partitioned Domino for 64-bit Microprocessors" (Suzuki, Kim and Roy, IEEE Trans. Circuits and
Systems I, 2007; its abstract and introduction, read from a public copy), partitions to cut the dynamic
node's parasitic capacitance and so allow a smaller keeper, and improves the diode with an "enhanced
diode" whose gate is boosted above its own level. Neither source, as read here, says where the partition's
node joins the dynamic node or what drives the diode's gate, so the study builds three joins
(`dpd.partition_nodes`, link "diode", "boosted" and "leg"):

- diode: an NMOS from N to the partition node P, gated by N. N can fall only to a threshold above P.
- boosted: the same NMOS gated by VDD, our reading of the enhanced diode. N follows P to VSS.
- leg: an NMOS from N to VSS gated by the partition's inverter output YP, so that N is a footless OR of
  the four partitions (a two-level domino).

Each partition node P has its own precharge PPRE gated by CLK, a keeper PKEEP gated by YP (0.15/0.13 um)
and an inverter PINV (0.15/0.13 um NMOS, PMOS swept at 0.15 and 0.3 um). N has the precharge PRE, MK
(0.15/0.13 um) gated by Y and the output inverter (0.73/0.15 um). Every P is a dynamic node of its own.

The study is `python -m ifdyn.studies.dpd_topology` (reports/dpd_topology.md). It runs the library's
benches on every point (CLK to Y of the first and last pin of each leg class; precharge at ss and the hold
margin at fs for every dynamic node, each against its own inverter), the false-evaluation bench (an idle
evaluation after an evaluating one with CLK low 0.25 ns between them), the energy bench at 200 MHz and
the hold leakage at the operating point. Findings of the run of c4673e5 (reports/dpd_topology.md):

- The diode join never evaluates. With N a threshold above P, N does not reach the output inverter's
  switching point, and Y does not rise within 10 ns at any corner.
- The boosted join meets every limit at 0.38 ns at tt, but it draws 278 fJ a cycle, 3.6 times the
  landed cell's 77.6 fJ. We take this to be the idle partition nodes discharging into N through their
  links once N falls; no bench has probed it.
- The leg join is the fastest and the cheapest. Its least-energy point that meets every limit with the
  22 % schematic margin (X8) is legs 0.3 um, links 0.3 um, PRE and PPRE 0.5 um, PINV PMOS 0.15 um:
  0.237 ns at tt, 0.386 ns at ss 125 C, 0.395 ns at ss -40 C, precharge 0.174 ns at ss, noise 0.663 V
  at tt and 0.618 V at ss, hold margin 0.655 V at fs, no false evaluation, 55.0 fJ a cycle and 0.18 nW
  of hold leakage, against 0.751 ns, no evaluation at ss -40 C, 77.6 fJ and 1.5 nW for the landed cell.
- A partition node that needs more than the 0.25 ns of CLK low leaves its inverter high when CLK rises,
  and the idle evaluation discharges N (X6). With PRE and PPRE at 0.3 um the leg join's partition nodes
  precharge in over 0.25 ns at ss and Y rises past half of VDD in the idle evaluation
  (tests/test_dpd_topology.py), so the grid keeps them at 0.5 um and more.

Extraction (X8). A first try drew the points with ifdyn/caselayout.py, which runs every net as a track
across the whole device row: it read the landed cell at 4.37 ns at tt against 0.751 ns as the library's row
cell (run of c4673e5), so it cannot choose. The points are now drawn by ifdyn/layout/partitioned.py: each
partition and the second level as a footless OR4 slice of the library's generator, the slices abutted in
the order P0 P1 second level P2 P3, the five CLK pins and each partition's output joined to its link on
Metal2. The generator's contact columns need legs and links of 0.5 um and PMOS columns that reach above
the keeper's track, so the extracted points are the cheapest that meet with margin among legs and links of
0.5 um (`python -m ifdyn.studies.dpd_topology --extract`, reports/dpd_topology_extracted.md). All three
meet every limit on their extracted figures. The least energy of them, legs and links 0.5 um, PRE 0.5 um,
PPRE 0.7 um, PINV PMOS 0.15 um, 26.4 um wide, reads 0.344 ns at tt, 0.587 ns at ss 125 C, 0.563 ns at ss
-40 C, precharge 0.230 ns at ss, noise 0.609 V at tt and 0.561 V at ss, hold margin 0.655 V at fs, no false
evaluation, 74.1 fJ a cycle and 0.29 nW, against the landed row cell's 0.779 ns, 1.556 ns, no evaluation
at ss -40 C and 81.6 fJ (the run of b74e8f3). The slice drawing read 75 % slower than its schematic at tt and
24 % more energy, against 4 % and 5 % for the landed cell, because of its Metal2 joins, so the 22 % margin
of X8 would not have covered it. That drawing is no row cell for a block: its Metal2 closes the tracks over
it. ifdyn_dpd_or16_1 keeps the landed circuit until the chosen point is drawn as one (plan:study:dpd-topology).


## ifdyn_ccd_or16_1

Current-comparison domino (the domino paper section 8, its reference [12]). The active-low inputs
A0_N..A15_N gate sixteen PMOS legs from the node X to node A. EVAL (PMOS, gated by the cell's own
inverted clock CLKB) feeds X, DIS predischarges A while CLK is low, and two diode-connected NMOS
fingers (DIODE0, DIODE1) hold A at about a threshold once a leg conducts. The second stage is a footless
domino of one leg: MIRROR (gated by A) discharges N, which PRE precharges. The keeper is KEEPY (gated by
Y) in series with KEEPA (gated by A), so it weakens as soon as A rises. The reference shares its clock
inverter and a reference circuit among gates; this cell has its own clock inverter (CKP, CKN), and its
mirror ratio comes from the sizes of the diode fingers and MIRROR.

### Cutting the first stage's current

In the reference, once an input has fallen, current flows from VDD through EVAL, the leg and the diode
for the rest of evaluation. Two cuts were built and swept (`cut` in ifdyn/circuits/ccd.py):

- Y-gated: CUT, a PMOS gated by Y in series with EVAL, stops the current once Y has risen.
- N-gated (the cell's): CUTN0 and CUTN1, NMOS gated by N, each under one diode finger, stop it once N
  has fallen. A then rises to VDD through the conducting leg and holds MIRROR fully on. N only falls in
  evaluation, so the cut only turns off; and as N falls the diode lets go of A, so the mirror pulls N
  harder.

| schematic, reports/ccd_sizing.md | no cut | Y-gated cut | N-gated cut, PRE 0.5 um | N-gated cut, PRE 0.7 um |
|---|---|---|---|---|
| CLK to Y, tt / ss 125 C / ss -40 C (ns) | 0.389 / 0.631 / 0.677 | 0.488 / 0.787 / 0.847 | 0.506 / 0.799 / 0.817 | 0.511 / 0.807 / 0.824 |
| precharge at ss (ns) | 0.147 | 0.130 | 0.237 | 0.190 |
| DC input noise, tt / ss (V) | 0.445 / 0.401 | 0.459 / 0.411 | 0.466 / 0.413 | 0.466 / 0.413 |
| energy of an evaluate cycle, VDD and CLK pin (fJ) | 158.0 | 63.0 | 63.9 | 66.3 |
| energy of an idle cycle (fJ) | 7.5 | 11.9 | 6.3 | 6.7 |

CLK to Y is the worst of the input asserting with CLK and the input held through precharge, and the
energy is the cell's own (the loads on their own supply). The two cuts cost about the same energy a
cycle. The N-gated one halves the idle cycle's energy (with the Y-gated cut, X drains through the leg
once CUT is off and is recharged in the next cycle) and needs no Y in the first stage, which is what
lets the layout keep the first stage beside the legs. With the input asserting on CLK's ramp it was
also the faster (0.433 against 0.464 ns at tt in the first run of the sweep); with the input held, the
Y-gated cut is (0.488 against 0.506 ns). The N-gated cut moves A to VDD, so the next precharge must
first discharge A through DIS before MIRROR lets go of N: its precharge is the slower.

### Sizing

The grid (EVAL 0.5 or 0.7 um, DIS 0.3 or 0.5 um, each diode finger 0.4 or 0.5 um, each cut finger 0.5
or 0.7 um, one or two mirror fingers; legs 0.3 um, keeper 0.3/0.13 um each, PRE 0.5 um) was first run
with the input asserting on CLK's ramp only. Eight points then met every limit, and the least energy
among them (EVAL 0.5 um, DIS 0.3 um, cuts 0.5 um) was drawn first. Extracted, it missed the precharge
limit (0.2565 ns at ss against 0.25 ns, where the schematic gave 0.227 ns), and of the changes to the
precharge path swept next (the REFINE points: PRE 0.6 or 0.7 um, DIS 0.5 um, the clock inverter's PMOS
0.7 um, DIS and that PMOS together), PRE 0.7 um gained most. The extracted cell then gave 0.208 ns.

With the held pass added, only two grid points meet every limit (EVAL 0.7 um, 0.460 and 0.470 ns at
tt), and none of the REFINE points do. With 0.3 um legs the DC noise at ss is the limit that binds the
diode: every grid point with 0.4 um fingers fails it (0.365 to 0.399 V). Unlike the diode-footed cells
the CCD evaluates at ss -40 C, because its slow path is one PMOS leg and one NMOS diode in separate
stages. The sizes were then chosen again for held inputs (next section).

### Held inputs

A latched input may assert while CLK is low and stay asserted through the evaluation and the precharge
that follow. The CLK bench of ifdyn/benches.py therefore runs a second pass on the CCD, in which the
selected input is asserted from the start and held through both evaluations and the precharge between
them. In precharge the held leg joins X to A, and DIS pulls X down to 0.21 to 0.50 V, so EVAL must
recharge X before the leg can lift A. At the sizes above the extracted cell took 0.517 ns at tt against
the limit of 0.5 ns.

A wider EVAL and a high-skew output inverter (INVN 0.15 um) reach 0.456 ns on the schematic, but the
CLK line over EVAL stops it at 0.7 um, and the noise at ss falls to 0.409 V. Load is the larger lever.
The two cut gates are most of the gate load on N, and the diode fingers, MIRROR and the sixteen leg
drains load A. Narrow legs also pass less current at the noise level, so the diode fingers, the cuts
and MIRROR can be narrowed together at about the same diode to mirror ratio. The lighter N then
precharges in time with a 0.5 um PRE.

| device | sweep sizes (um) | the cell (um) |
|---|---|---|
| LEG0..LEG15 | 0.3 | 0.15 |
| EVAL | 0.5 | 0.6 |
| DIODE0, DIODE1, CUTN0, CUTN1, each | 0.5 | 0.2 |
| MIRROR0 | 0.5 | 0.3 |
| PRE | 0.7 | 0.5 |
| INVN | 0.3 | 0.15 |

DIS (0.3 um), the keeper (0.3/0.13 um each), INVP (0.84 um) and the clock inverter are unchanged.

The schematic overstates what narrow devices gain. It has no wiring on A, which carries 4.1 fF in the
extracted cell, and it takes each device's drain and source areas from its width, while the layout's
contact columns stay at least 0.3 um tall. The narrow sizes with EVAL 0.5 um give 0.396 ns on the
schematic and 0.483 ns extracted. The candidates were therefore compared on extracted cells. Their
schematic figures are the STATIC points of ifdyn/studies/ccd_sizing.py.

| extracted ("narrow": the cell's sizes, EVAL as given) | CLK to Y held, tt (ns) | asserting, tt (ns) | held, ss 125 C / -40 C (ns) | precharge, ss (ns) | DC noise, tt / ss (V) | energy a cycle (fJ) |
|---|---|---|---|---|---|---|
| sweep sizes, PRE 0.7 um | 0.517 | 0.481 | 0.827 / 0.861 | 0.208 | 0.466 / 0.413 | 75.0 |
| narrow, EVAL 0.5 um | 0.483 | 0.456 | 0.826 / 0.806 | 0.206 | 0.457 / 0.422 | 63.6 |
| narrow, EVAL 0.6 um (the cell) | 0.464 | 0.441 | 0.795 / 0.773 | 0.208 | 0.452 / 0.420 | 64.0 |
| narrow, EVAL 0.7 um | 0.451 | 0.431 | 0.774 / 0.750 | 0.210 | 0.452 / 0.420 | 64.5 |
| narrow, EVAL 0.6 um, MIRROR 0.35 um | 0.449 | 0.426 | 0.765 / 0.747 | 0.214 | 0.448 / 0.413 | 64.2 |
| narrow, EVAL 0.6 um, PRE 0.7 um | 0.468 | 0.445 | 0.803 / 0.779 | 0.167 | 0.452 / 0.420 | 66.0 |
| narrow, legs 0.2 um, diode and cut 0.25 um, MIRROR 0.4 um, EVAL 0.5 um | 0.485 | 0.455 | 0.800 / 0.827 | 0.222 | 0.455 / 0.407 | 65.3 |
| narrow, diode and cut 0.15 um, MIRROR 0.25 um, EVAL 0.5 um | 0.515 | 0.487 | 0.873 / 0.849 | 0.195 | 0.476 / 0.437 | 63.7 |

CLK to Y is the worst of the sixteen inputs and of both evaluations, and the energy is that of the
energy bench in ifdyn/studies/schematic.py (VDD and the CLK source's net charge, loads on their own
supply) on the extracted netlist. EVAL 0.5 um draws the least energy but leaves 17 ps at tt, about
twice what the wider leg pitch of the DRC-clean layout alone cost (8 ps). EVAL 0.6 um leaves 36 ps for
0.4 fJ a cycle, and the cell uses it. A 0.35 um MIRROR is faster still but takes the noise at ss back to
0.413 V, and PRE 0.7 um costs 2 fJ to speed up a precharge that already has 42 ps of room. Legs of
0.2 um lose noise margin, and with every diode and cut finger at 0.15 um the weak MIRROR misses the
limit.

The cell's extracted figures come from build/benches/ifdyn_ccd_or16_1_clk.sp, _noise.sp and _hold.sp
(ifdyn/benches.py) on build/extracted/ifdyn_ccd_or16_1.spice from `signoff extract`, with Y on four
extracted sg13g2_inv_1, in the work tree of issue 16. Each CLK-to-Y pair gives the first evaluation and
the one after a 2 ns precharge, the worst of the sixteen inputs.

| corner | CLK to Y, asserting with CLK (ns) | CLK to Y, held (ns) | precharge (ns) | DC noise (V) | keeper hold margin (V) |
|---|---|---|---|---|---|
| tt 1.2 V 25 C | 0.435 / 0.441 | 0.464 / 0.460 | 0.140 | 0.452 | |
| ss 1.08 V 125 C | 0.750 / 0.761 | 0.795 / 0.788 | 0.208 | 0.420 | |
| ss 1.08 V -40 C | 0.735 / 0.738 | 0.773 / 0.762 | 0.194 | 0.510 | |
| fs 1.32 V 125 C | | | | | 0.644 |

The CLK pin's part of the energy is compared with a hand figure in tests/test_ccd.py: the oxide
capacitance over W L plus both overlaps of PRE, CKP and CKN, times VDD^2. At the cell's sizes it is
5.81 fJ, and the schematic bench gives 3.63 fJ, a factor of 1.60 where the test allows 1.5, so the test
lists it as a known miss. The hand figure is the larger because a gate's capacitance is below its oxide
capacitance for part of the swing, so it bounds the figure from above.

### Layout

ifdyn/layout/ccd.py draws three blocks side by side (its docstring has the floor plan): the clock
inverter with EVAL and DIS, whose gates share poly lines across both bands; the sixteen PMOS legs in
the NWell band, with the X bus under the VDD rail, the A bus below the band, and each input pin a
landing on its gate's pad; and the second stage. A is carried from the legs to the second stage on
Metal1 levels between the bands, N and Y on others, and CLK reaches PRE over one poly line above the
PMOS band, which every device under it (at most 0.7 um wide) clears by Gat.b. A contact column beside a
gate narrower than its diffusion stands off by the notch distance (Gat.d to the gate's poly end), which
sets the pitch of the 0.15 um legs and widened the cell from 13.92 to 14.88 um (30 devices). The input
landings (below) widened it again to 15.84 um, since the first and last landing keep a Metal1 space
from the A riser and the A drop. A cut and
its diode finger share an uncontacted diffusion, so the generator requires them to be equally wide.
`make pinaccess` finds an access point for every pin at every placement phase.

### Against the footless OR16 and the kit's tree

Extracted, at tt (reports/ccd_energy.md, `make energy`): the CCD's own energy a cycle, its VDD and its
CLK pin with the four loads on their own supply, is 61.2 fJ, 1.52 times the kit's tree of four
sg13g2_nor4_1 into sg13g2_nand4_1 (40.1 fJ) and 1.23 times the footless OR16 (49.9 fJ), at 5.1 times the
tree's delay. It leaks 0.20 nW in evaluation hold (DC operating point), 0.22 times the tree. The
held-input sizes cut its energy a cycle by 11 fJ (64.0 against 75.0 fJ on the bench of the table above).
The schematic sweep (reports/ccd_sizing.md) puts the chosen point at 1.08 times the tree. The extracted
cell carries its own wiring (15.2 fF in signoff's pex figure), and the tree's extracted energy is lower
than its schematic figure (40.1 against 47.8 fJ). The domino paper's ranking
of the CCD as the lowest-power wide OR does not hold here: at 1.2 V in SG13G2 the diode must hold A
low while all sixteen legs are partly on at the 0.40 V noise level at ss, A swings to VDD once the cut
opens, and the cell needs its own clock inverter. Its place in the library is the static input: a
latched signal may change while CLK is low, which no footless cell allows.
