# Tag-match block

The block compares a 128-bit key with the tags of two ways in one clock cycle and reports which ways hit.
It is built from kit latches, XNORs and flops around every cell of the ifdyn library, and it is the block
that CI places and routes (`make block`) and that signoff judges as `[routed]`.

## Function

| port | direction | width | meaning |
|---|---|---|---|
| CLK | in | 1 | clock; low is precharge, high is evaluation |
| RESET_N | in | 1 | asynchronous reset of every latch and flop, active low |
| KEY | in | 128 | the key |
| TAG0, TAG1 | in | 128 each | the tags of way 0 and way 1 |
| HIT0, HIT1 | out | 1 each | KEY equals TAG0, or TAG1 |
| MHIT | out | 1 | both ways hit |
| MHIT_ERR | out | 1 | the two copies of the both-ways flag disagree |

KEY, TAG0 and TAG1 are applied while CLK is low. The outputs of the cycle change just after CLK falls
and hold for the whole next cycle. After reset every output is low.
The outputs are correct only where every cell evaluates within half the clock period (doc/cells.md,
Operating range). At 1.08 V and -40 C with slow NMOS the DFD OR8 and the DPD OR16 do not evaluate in time,
and HIT1 and MHIT_ERR are wrong there.

A cache with two ways uses HIT0 and HIT1 to select the way, and MHIT to catch a key that hits in both
ways, which a correct fill never writes.

## Structure

- Every input bit goes into its own sg13g2_dllrq_1, open while CLK is low, so the compare inputs are
  settled before evaluation and hold through it.
- One sg13g2_xnor2_1 a tag bit compares it with the key bit. Each ifdyn_ccd_or16_1 takes 16 of them on
  its active-low inputs and rises in evaluation when any bit of its 16-bit chunk differs. That makes 8
  chunks a way and 16 CCD cells.
- Way 0's eight chunk outputs go into ifdyn_sfld_or8_1 and way 1's into ifdyn_dfd_or8_1; each rises when
  its way misses.
- All sixteen chunk outputs also go into ifdyn_sfld_or16_1 and into ifdyn_dpd_or16_1, which rise when
  either way misses. The flag is made twice so that both OR16 families carry load in the block, and
  MHIT_ERR compares the copies.
- Each OR output is inverted and taken by an sg13g2_dfrbpq_1 on the inverted clock, that is at the end
  of evaluation, before the OR returns low in precharge.

Every footless input (SFLD, DFD, DPD) is driven straight from a domino output on the same clock, and only
the CCD's inputs come from static logic, which changes in precharge only.

The capture flops take each OR output at the edge that also starts its precharge, so the block's tightest
margin is a hold race: OpenSTA gives 0.065 ns at tt and 0.172 ns at ss, both on HIT0's flop
(reports/block.md, run of e660eba). The fast corner is not characterised, so the race has not been timed there.

## Files

| file | what it holds |
|---|---|
| tagmatch.v | the gate-level netlist, written by ifdyn/tagmatch.py (`python -m ifdyn.tagmatch netlist`) |
| vectors.hex | the simulation vectors, written by the same command with a fixed seed |
| tagmatch_tb.v | the testbench: one vector a cycle, checked against a plain compare |
| config.mk | the ORFS design configuration |
| constraint.sdc | a 10 ns clock; inputs launched and outputs taken at the falling edge |

`make block` runs ORFS on the ihp-sg13g2 platform as installed into build/block, with its own work
folders, and then the block's reports (reports/block.md). `make block-sim` simulates the netlist above and,
once the block is routed, the routed netlist (6_final.v), with Icarus Verilog. The ifdyn cells keep the
delays of their Verilog models, which come from lib/ifdyn_tt.lib; the kit cells run without delay,
because Icarus refuses the kit models' specify blocks.
