# ifdyn rules

The rules of the plan (architecture sections 1 and 2), with the amendments of the second review (issue 4).
No deck is built yet: every rule below stands in signoff/pending as `plan:rule:...`.

## Terms amended

- **Dynamic node** (R4): a channel path that needs complementary inputs on together (A_H and
  A_L, B_H and B_L of one dual-rail pair; the `legal` expression of the cell says which) is left out when
  evaluation networks are traced. A precharged net that drives the gate of an output's static gate is a
  dynamic node even where another precharged net's evaluation network reaches it. So in the shared
  dual-rail XOR2 both N_H and N_L are dynamic nodes.

## Rules

| id | rule |
|---|---|
| DYN.1 | every precharged and predischarged net is recognised and listed with its precharge device; a precharge gate that is no clock net is a finding |
| DYN.2 | each dynamic node (not held) has a keeper: a PMOS path from VDD to N that conducts in the evaluation phase while N is high. Each gate on the path is either an inverted static function of N (N high gives the gate low) or a net that is low throughout evaluation; a gate that is N's non-inverted function (YB after two inversions), or the clock in its evaluation level, fails (R5) |
| DYN.3 | K of each keeper lies in [K_min, K_max] of its own cell. K_min: the smallest K at which N stays above the output inverter's switching point plus the margin, against the whole evaluation network's leakage at fs, 1.32 V, 125 C (R2). K_max: one leg pulls N through the switching point within the evaluation budget at sf, 1.08 V, 125 C and -40 C |
| DYN.4 | for each input state in which N has no path to its rail, the total capacitance of the stack nodes without secondary precharge that the state connects to N, over all legs together, is at most f * C(N) (R3, F8) |
| DYN.5 | an LCR mirror device has L >= 7 Lmin (Lmin: the kit's Gat.a) |
| DYN.6 | each DPD partition has at most 4 legs |
| DYN.7 | the dynamic node's equivalent coupled run is at most L_c of its cell (F9) |
| BLK.1 | in a routed block, every footless input pin is driven by a domino output of the pin's sense on the same clock root and phase (F5, F10) |
| BLK.2 | in a routed block, every data input of a dynamic cell that no domino output drives is launched in the precharge phase, from latches transparent in precharge or flops on the precharge edge (R1) |

## Liberty (R1)

A static input that is low when evaluation starts must stay low until CLK falls. A footed cell whose
input rises in mid-evaluation discharges N, and N cannot recover until the next precharge, so Y is
captured high. The Liberty of a cell whose inputs may be static (a clocked evaluation device: the CCD
today) gives each data input a setup of its releasing edge to the rising clock (`setup_rising`) and a
hold of its asserting edge to the falling clock (`hold_falling`): rising for a plain pin and falling for
an `_N` pin (doc/liberty.md). Inputs of footless and diode-footed cells are domino outputs, which rise
during evaluation by design, so their Liberty has no setup or hold; `legal` keeps them low in precharge
and BLK.1 judges their drivers.

OpenSTA pairs a hold to the falling clock with the falling edge before the launch, so it cannot flag a
static input launched during evaluation: BLK.2 is that check (not built yet, `plan:rule:BLK.2`). signoff
does not simulate the constraints of a cell with `vectors`, so the project's own constraint bench
(`make constraints`, reports/constraints.md) places the data edge at the Liberty's setup and hold, 30 %
outside and 30 % short of each, and judges Y (V2).

## Cell limits

The cell-limit rows of the specification run as signoff benches on the extracted cells
(benches/CELL_{clk,noise,hold}.sp, written by ifdyn/benches.py; results in reports/bench.md). The keeper
hold row already holds N at the switching point plus the margin (R2): its figure is the lowest V(N) less
the switching point of a replica of the output inverter. The keepers of the library cells meet DYN.2 as
amended, since KEEP's gate is Y, the inverter's output of N.
