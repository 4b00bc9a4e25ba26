# ifdyn rules

The rules of the plan (architecture sections 1 and 2), with the amendments of the second review (issue 4).
No deck is built yet: every rule below stands in signoff/pending as `plan:rule:...`.

## Terms amended

- **Dynamic node** (issue 4 case 4): a channel path that needs complementary inputs on together (A_H and
  A_L, B_H and B_L of one dual-rail pair; the `legal` expression of the cell says which) is left out when
  evaluation networks are traced. A precharged net that drives the gate of an output's static gate is a
  dynamic node even where another precharged net's evaluation network reaches it. So in the shared
  dual-rail XOR2 both N_H and N_L are dynamic nodes.

## Rules

| id | rule |
|---|---|
| DYN.1 | every precharged and predischarged net is recognised and listed with its precharge device; a precharge gate that is no clock net is a finding |
| DYN.2 | each dynamic node (not held) has a keeper: a PMOS path from VDD to N that conducts in the evaluation phase while N is high. Each gate on the path is either an inverted static function of N (N high gives the gate low) or a net that is low throughout evaluation; a gate that is N's non-inverted function (YB after two inversions), or the clock in its evaluation level, fails (issue 4 case 5) |
| DYN.3 | K of each keeper lies in [K_min, K_max] of its own cell. K_min: the smallest K at which N stays above the output inverter's switching point plus the margin, against the whole evaluation network's leakage at fs, 1.32 V, 125 C (issue 4 case 2). K_max: one leg pulls N through the switching point within the evaluation budget at sf, 1.08 V, 125 C and -40 C |
| DYN.4 | for each input state in which N has no path to its rail, the total capacitance of the stack nodes without secondary precharge that the state connects to N, over all legs together, is at most f * C(N) (issue 4 case 3; F8) |
| DYN.5 | an LCR mirror device has L >= 7 Lmin (Lmin: the kit's Gat.a) |
| DYN.6 | each DPD partition has at most 4 legs |
| DYN.7 | the dynamic node's equivalent coupled run is at most L_c of its cell (F9) |
| BLK.1 | in a routed block, every footless input pin is driven by a domino output of the pin's sense on the same clock root and phase (F5, F10) |

## Liberty (issue 4 case 1)

An input of a footed cell may rise only until the end of evaluation if it was low at its start: a rise
in mid-evaluation discharges N and N cannot recover until precharge. Liberty gives each rising input
(falling for `_N` pins) a hold to the falling clock edge, and its latest arrival as setup to that edge;
the block launches static inputs so that they are stable through evaluation. Not built: no Liberty yet
(`plan:liberty:hold-falling-clock`).

## Cell sizing checked by simulation so far

ifdyn/circuits/sizes.py holds the DFD probe that set its keeper length and mirror fingers. The keepers
of the library cells meet DYN.2 as amended: KEEP's gate is Y, the inverter's output of N.
