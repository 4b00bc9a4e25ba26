# Liberty

lib/ifdyn_tt.lib (1.2 V, 25 C) and lib/ifdyn_ss.lib (1.08 V, 125 C) are written by ifdyn/char from the
netlists that `signoff extract signoff/ifdyn.toml` writes, with the kit's models at each corner. `make lib`
extracts and characterises every library cell (cells in parallel, one ngspice process each at a time);
`make` and `make test` run it, and signoff's [[rebuilt]] compares the fresh files with the committed ones.
cells/CELL.v takes its specify delays from lib/ifdyn_tt.lib (the middle point of each delay table).

## What is characterised

| group | arcs and figures | how |
|---|---|---|
| CLK to Y | cell_rise, rise_transition, cell_fall, fall_transition | Y rises with CLK and falls with it. A footless cell's input asserts on CLK's ramp and returns to rest with it; the CCD's input is held asserted throughout, as a static input latched in precharge is, and a second table asserts all sixteen (the slowest precharge). The worst over these. |
| CLK energy | internal_power of Y related to CLK: rise_power, fall_power | VDD's energy over the rise and over the fall of the CLK table, less the leakage of the state before each edge and, for the rise, the load's C VDD^2 |
| A to Y | cell_rise, rise_transition, each input | The cell precharges, CLK rises, and the input asserts 4.85 ns later with the others at rest. One pin a class of identical legs is simulated (every leg of the present cells is alike), and every pin of the class gets its table. |
| leakage | three states: precharge, evaluation hold, evaluated | DC operating point, N started high |
| capacitance | every input and CLK | charge from the pin's source over a 0 to VDD swing in 0.1 ns, CLK low |

Tables are 5x5: input slew 0.0186, 0.0966, 0.3294, 0.6408 and 1.263 ns (20-80 %, a straight ramp) by
load 1, 5, 15, 40 and 100 fF. Delays are from 50 % to 50 %, transitions from 20 % to 80 %. Each table is
one ngspice process that loops over its 25 points in a fixed order, and numbers are printed to 10 fs
and 0.01 fF, so a fresh run on this machine equals the committed file.

Each cell has a budget of runs a corner: 25 a class for A to Y, 25 a class for CLK to Y (and 25 more
for the CCD's all-asserted table), three leakage states and one capacitance run a pin (62 for an OR8, 70
for a footless or diode-footed OR16, 95 for the CCD OR16). The characteriser stops when a
cell would pass its budget, and prints what each cell used.

## Against signoff's arcs check

`signoff run signoff/ifdyn.toml` re-simulates one grid point of every A-to-Y table, the CCD's CLK to Y and
CLK energy, the leakage states and the pin capacitances; every item passed at tt and ss in the clean-clone
run named in the closing note of the commit that adds CLK energy. signoff does not simulate CLK to Y or
energy of the footless cells (no legal input order shows them with the input static); the CLK to Y of the
SFLD OR8 is compared with its bench below.

Two choices came from that comparison. A first version asserted the input 0.85 ns after CLK rose; the DFD
OR8's A-to-Y table at ss was then 6.7 % slower than signoff's, because its foot had not settled. Starting
from the DC operating point instead made the CCD's tables 5 to 9 % fast, because at DC its node A has
crept up on the legs' leakage. Asserting the input 4.85 ns into evaluation fits both. The CCD's CLK to Y
was first characterised with the input asserting on CLK's ramp, 15.9 % slower than signoff's run from a
static input, which is how a latched input drives it. Its CLK-to-Y fall was then 6.2 % fast against
signoff's slowest side state, every input asserted, which the second CLK table now covers. In the
library's configuration signoff then compared that arc at tt with A0_N alone asserted (165.1 ps against
the table's 175.6 ps); the two states are 6.4 % apart, so no one table meets both within 5 %. The table
keeps the slowest state, as signoff's help asks, and the item stands in signoff/pending as a 'tool:' row.

The CLK-to-Y rise of ifdyn_sfld_or8_1 in lib/ifdyn_tt.lib, read at the cell-limit bench's conditions (a
50 ps 0-100 % edge, 30 ps from 20 % to 80 %, and four sg13g2_inv_1 inputs at the kit Liberty's 2.87 fF
each), is 0.137 ns. The bench (reports/bench.md, the run of 2026-12-22) gives 0.127 ns. They differ by 8 %,
within the 10 % asked for; the bench loads Y with extracted inverters rather than capacitors.

## Not characterised yet

Setup of each data input to the rising clock and hold to the falling clock (R1, with the own constraint
bench of V2), and the internal energy of the data pins. Each has a row in signoff/pending.
