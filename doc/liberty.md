# Liberty

lib/ifdyn_tt.lib (1.2 V, 25 C) and lib/ifdyn_ss.lib (1.08 V, 125 C) are written by ifdyn/char from the
netlists that `signoff extract signoff/ifdyn.toml` writes, with the kit's models at each corner. `make lib`
extracts and characterises every library cell (cells in parallel, one ngspice process each at a time);
`make` and `make test` run it, and signoff's [[rebuilt]] compares the fresh files with the committed ones.
cells/CELL.v takes its specify delays from lib/ifdyn_tt.lib (the middle point of each delay table).

## Clock pin and footprints

CLK is a clock pin (`clock : true`), and Y's arcs from CLK are edge arcs: a `rising_edge` group holds
cell_rise and rise_transition, a `falling_edge` group cell_fall and fall_transition. A clock therefore
stops at the cell, and CTS builds no tree on a domino output. The A-to-Y arcs stay combinational. Each
family and fan-in has its own `cell_footprint` (`sfld_or8`, `sfld_or16`, `dfd_or8`, `dpd_or16`,
`ccd_or16`), so no resizer step swaps one family for another.

## What is characterised

| group | arcs and figures | how |
|---|---|---|
| CLK to Y | cell_rise, rise_transition, cell_fall, fall_transition | Y rises with CLK and falls with it, in each side state that ifdyn/char/states.py lists for the cell, and the worst over them is kept. A footless or diode-footed cell: one input asserts on CLK's ramp, the others assert 8 ns into evaluation, and every input is released on CLK's falling ramp (the slowest fall); a second table releases the one input alone. The CCD: one input is held asserted from the start, through precharge (the slowest rise), the others assert in evaluation and all sixteen are released with CLK; a second table holds all sixteen throughout. |
| CLK energy | internal_power of Y related to CLK: rise_power, fall_power | From the first side state of each class, the one the vectors hold. VDD's energy from CLK's rise until the later inputs assert, less the evaluated state's leakage and the load's C VDD^2, and from CLK's fall to the end, less the precharged state's leakage. Each leakage is the mean over the last 0.5 ns of its window |
| A to Y | cell_rise, rise_transition, each input | The cell precharges, CLK rises, and the input asserts 4.85 ns later with the others at rest. One pin a class of identical legs is simulated (every leg of the present cells is alike), and every pin of the class gets its table. |
| leakage | three states: precharge, evaluation hold, evaluated | DC operating point, N started high; N must lie within 10 % of VDD of its rail in each state |
| capacitance | every input and CLK | charge from the pin's source over a 0 to VDD swing in 0.1 ns, CLK low |

Tables are 5x5: input slew 0.0186, 0.0966, 0.3294, 0.6408 and 1.263 ns (20-80 %, a straight ramp) by
load 1, 5, 15, 40 and 100 fF. Delays are from 50 % to 50 %, transitions from 20 % to 80 %. Each table is
one ngspice process that loops over its 25 points in a fixed order, and numbers are printed to 10 fs
and 0.01 fF, so a fresh run on this machine equals the committed file.

Every point is checked for settling before its figures are taken. Y must lie within 1 % of VDD of its
rail where each leakage window starts (and at the end of an A-to-Y point), and the mean supply power of
the two halves of that window, times the window the leakage is subtracted over, must agree within 1 % of
the point's energy plus 5 aJ. A point that fails, or a negative internal energy, stops the cell with a
message that names the cell, the arc, the side state and the point. The CLK tables' evaluation window
was 6 ns until the input landings were drawn. The DPD OR16 at ss then failed this check at its slowest
point (a drift of 0.148 fJ against the 0.125 fJ allowed), and the window is now 8 ns.

Each cell has a budget of runs a corner: 25 a class for A to Y, 25 a class and side state for CLK to Y
(two states a class in every present cell), three leakage states and one capacitance run a pin (87 for
an OR8, 95 for an OR16). The characteriser stops when a cell would pass its budget, and prints what each
cell used.

## Against signoff's arcs check

signoff's arcs check takes each cell's transitions from its `vectors` in signoff/ifdyn.toml and, of each
arc, simulates only the transitions that move the fewest pins. In every cell's vectors those are the
slowest legal side state, and tests/test_states.py reads the vectors and checks it for every cell:

| cells | CLK rise | CLK fall |
|---|---|---|
| footless and diode-footed | CLK and one input rise together | CLK and every input fall together |
| CCD | CLK rises alone, one input held asserted through precharge | CLK falls and every input rises (is released) with it |

The states the vectors leave out are timed by the characteriser's second table and by the cell-limit
bench. For the footless cells, releasing every input with CLK is slower than releasing one (SFLD OR8 at
tt, 18.6 ps and 5 fF: 99.7 ps against 92.7 ps in a probe of the extracted cell). At the CCD's earlier
sizes its fall took 187.5 ps with every input released, against 175 ps with every input held and 165 ps
with one released. Its rise with an input held through precharge is slower than with the input asserting
on CLK's ramp, because EVAL must first recharge X.

Two choices came from earlier comparisons. A first version asserted the input 0.85 ns after CLK rose; the
DFD OR8's A-to-Y table at ss was then 6.7 % slower than signoff's, because its foot had not settled.
Starting from the DC operating point instead made the CCD's tables 5 to 9 % fast, because at DC its node
A has crept up on the legs' leakage. Asserting the input 4.85 ns into evaluation fits both.

In the run of reports/bench.md (2026-12-23, the commit that repairs the CCD's vectors and static input)
all 476 items of the arcs check passed at tt and ss. Among them, the CCD's CLK-to-Y fall at tt gave
191.6 ps in the table and 191.5 ps in ngspice (18.6 ps, 5 fF), and its rise 583.2 ps against 575.8 ps
(640.8 ps, 5 fF). signoff/pending holds no arcs row.

The CLK-to-Y rise of ifdyn_sfld_or8_1 in lib/ifdyn_tt.lib, read at the cell-limit bench's conditions (a
50 ps 0-100 % edge, 30 ps from 20 % to 80 %, and four sg13g2_inv_1 inputs at the kit Liberty's 2.87 fF
each), is 0.137 ns. The bench (reports/bench.md, the run of 2026-12-23) gives 0.127 ns. They differ by 8 %,
within the 10 % asked for; the bench loads Y with extracted inverters rather than capacitors.

## Not characterised yet

Setup of each data input to the rising clock and hold to the falling clock (R1, with the own constraint
bench of V2), and the internal energy of the data pins. Each has a row in signoff/pending.
