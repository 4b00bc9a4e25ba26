# Design review: the project's table

Findings F1-F13 of the design review of the plan, and the cases of the second review (issue 4). Each
names the test or run that shows it, or "not built yet" with the part that will build it.

| id | finding | shown by |
|---|---|---|
| F1 | clock nets read as dynamic nodes | not built yet: decks (DYN.1), footed OR8, CCD, stdcell sweep |
| F2 | secondary precharge makes a dynamic node | not built yet: DYN.2, DYN.4, ifdyn_fd_and3_1 |
| F3 | kit LVS does not match X-style schematics, exits 0 | tests/test_kit_lvs.py: the kit's `run_lvs.py --run_mode=deep` on the built GDS of both cells gives "match" against cells/CELL.cdl and "mismatch" against cells/CELL.spice, read from the log; a log with no outcome, or no log, raises. The "not run" with a non-zero exit in decks.py: not built yet |
| F4 | CCD has no legs | not built yet: CCD OR16, DYN.2-3 |
| F5 | BLK.1 demands domino outputs on CLK | not built yet: BLK.1, the block |
| F6 | undeclared clock name gives N/A | not built yet: DYN.1 |
| F7 | one K window per family at wrong corners | not built yet: windows study, DYN.3 |
| F8 | DYN.4 per node, C read short | not built yet: DYN.4 (rule text amended by issue 4 case 3) |
| F9 | DYN.7 cliff, one L_c | not built yet: DYN.7, coupling table. Metal2 OBS over N is in the LEF now (ifdyn/layout/lef.py) |
| F10 | BLK.1 checks type, not phase or sense | not built yet: BLK.1 |
| F11 | characterisation has no run budget | not built yet: ifdyn/char |
| F12 | CI budget set on 8 cores | doc/budget.md: each CI step, runs and measured seconds, 2-core estimate |
| F13 | study variants in the library configuration | not built yet: signoff/ifdyn_study.toml. ff is not added (plan:corner:ff) |

## Second review (issue 4)

Each case was read against the plan; none was simulated, as none of the parts it concerns is built.

| case | finding, in brief | held for the plan | where it stands |
|---|---|---|---|
| 1 | a footed cell's input hold is taken to the rising clock, so an input launched by the same edge discharges N in mid-evaluation | yes | doc/rules.md, Liberty; plan:liberty:hold-falling-clock |
| 2 | K_min at the switching point minus the margin passes a keeper whose N is already past the inverter's switching point | yes | doc/rules.md, DYN.3; plan:rule:DYN.3 |
| 3 | DYN.4 leg by leg misses an input state that connects stack nodes of several legs to N at once | yes | doc/rules.md, DYN.4; plan:rule:DYN.4 |
| 4 | in the shared dual-rail XOR2 each output's node lies in the other's evaluation network, so neither is dynamic | yes | doc/rules.md, terms; plan:rule:dynamic-node, plan:fault:xor2-keeper-deleted |
| 5 | DYN.2 accepts a keeper that is off while N is high in evaluation | yes | doc/rules.md, DYN.2; plan:rule:DYN.2 |
