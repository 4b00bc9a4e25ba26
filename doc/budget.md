# CI budget (F12, M1, W3)

The limit is the specification's: CI ends within 60 minutes on a 2-core machine, which the plan splits
into at most 15 minutes serial and 80 core-minutes parallel (architecture section 8). The measured column
is read from the timestamps of one whole `bash .ci/run` on a clean clone under `taskset -c 0,1`, with
build/venv made from nothing and an empty HOME: 2026-12-23, commit f67e7de (issue 9: setup, hold and the
data pins' energy), 56 minutes 48 seconds, exit 2. It did not pass: OpenROAD's pin access on
ifdyn_ccd_or16_1 stopped at `make pinaccess`'s time-out of 600 s, so that step's figure is short of a
whole one. The time-out is a guard against a hung OpenROAD, not a budget, and is now 3600 s. The previous
column is the run of commit 8500885 timed the same way (37 minutes 56 seconds, exit 0).

The machine ran about 1.45 times slower than for the previous run. Steps whose code did not change took
1.39 to 1.47 times as long (signoff's library run, the pin sweep), and ifdyn_sfld_or8_1's pin access alone
on one thread took 149 s against 105 s in the previous session. What this issue added: 40 constraint runs
and 10 passive-energy runs a corner for the CCD and 5 for each other cell (529 runs a corner against 459),
the constraint and passive tests in pytest (about 45 s), and two steps of about 20 s each.

The ten-cell column projects each step to the plan's ten library cells (SFLD OR4, OR8 and OR16, DFD OR8
and OR16, DPD OR16, CCD OR16, footed OR8, footed AND3, dual-rail XOR2: 99 data inputs against 64 now), at
this run's speed. It assumes three leg classes for the AND3 and two for the XOR2, one for every OR, and
static inputs (setup, hold and both passive edges) on the CCD, the footed cells and the XOR2.

| step | what it runs | previous, 8500885 | measured, f67e7de, 5 cells, 2 cores | scaled by | projected, 10 cells, 2 cores |
|---|---|---|---|---|---|
| pytest, build/venv made first | kit, template, views, kit LVS, bench decks on stand-in cells, energy and hold checks on the schematic, characteriser, constraints and passive energy on stand-ins, vectors, bad input, pin access on the boxed-CLK case, landings, route-load reader | 178 s | 315 s | families, 4 to 7: x1.5 | 472 s |
| make views, `signoff extract` | 5 cells, 15 bench decks | 4 s | 4 s | cells: x2 | 8 s |
| make lib | ifdyn/char at tt and ss, 529 ngspice runs a corner, cells in parallel, the largest budget first | 703 s | 871 s (tt 440 s, ss 427 s) | runs a corner, 529 to about 1494: x2.82 | 2456 s |
| make pinaccess | OpenROAD pin access, 168 placements a cell, and the landing check | 595 s | 1028 s, the CCD stopped at 600 s | pins, 74 to 119: x1.6 | over 1645 s |
| signoff run signoff/ifdyn.toml | drawn checks, logic, rebuilt, liberty, arcs (476 items) and spec (CLK bench on the first and last pin of each class at tt, ss 125 C and ss -40 C; noise at tt and ss) | 521 s | 768 s (arcs 728 s beside spec 766 s) | arcs by inputs x1.55, spec by pins benched x2.4, half the core-seconds each | 1517 s |
| make pinsweep | the CLK bench on every pin at tt, and on the bench's pins, 10 ngspice runs | 236 s | 328 s | inputs: x1.55 | 508 s |
| make constraints | the constraint bench, 24 runs on the CCD | | 19 s | classes with static inputs, 1 to 7: x7 | 133 s |
| make data-energy | the data pins' energy, 3 A-to-Y and 2 or 4 passive runs a cell | | 26 s | classes, 5 to 13: x2.6 | 68 s |
| signoff run signoff/ifdyn_study.toml | drawn checks and the fs keeper hold | 12 s | 16 s | cells: x2 | 32 s |
| make crossing | the OR16 crossing structures, signoff's drawn checks on them and the fs hold with every Metal2 track over N driven | 14 s | 14 s | OR16 cells: x1 (the DFD OR16 would add one) | 14 s |
| make energy | 8 ngspice runs, the OR16 cells against the kit tree | 12 s | 14 s | fixed | 14 s |
| make test in all | | 2276 s (37 min 56 s) | 3408 s (56 min 48 s), exit 2 | | over 6867 s (114 min) |

The five cells came to 57 of the 60 minutes on this run's machine with one pin-access run cut short, so
a whole run would have passed the limit or come within a minute of it; at the previous run's speed it
would take about 40 minutes. The ten-cell projection does not fit by far: 114 minutes at this speed,
before the block, the decks, the stdcell sweep and the case score join CI. This is open in
signoff/pending (plan:review:V3). Characterisation is the step that grows most in the ten-cell column:
each class needs three 25-point tables a corner, and each class with static inputs 40 constraint runs
more. Pin access is the next. Cells are placed on the 0.48 um site grid, so in one block only 7 phases
against the 0.42 um Metal2 tracks occur (multiples of 60 nm modulo 420 nm, shifted by the core's offset),
while `make pinaccess` places each cell at all 84 phases of the 5 nm grid; cutting it to the site-grid
phases would narrow what the check covers, so it was not done. A probe of this session showed how much
the phases matter: the boxed-CLK LEF of tests/cases/pinaccess, which fails at 168 placements, passed at 8
(4 phases 105 nm apart in each orientation). Cutting the CLK bench to the first and last pin of each class
took the library's signoff from 986 s to 423 s on 2 cores (the run of commit cd5348b). The every-pin sweep
that checks that cut costs 328 s, once at tt.

`make route-load` runs outside CI. Its four ORFS runs (the domino block and the static reference at
40 % and 55 %) and their kit DRC took 6 minutes on 8 threads (reports/route_load.md, commit 0111e56,
two threads a run). On one thread a run, as on the 2-core machine, each took 336 to 374 s in ORFS and
83 to 94 s in the kit DRC (the runner's clock, the pass of the same netlists on 4 threads that preceded
it), so two at a time need about 15 minutes. With the five cells at 57 minutes on this run's machine that
passes the 60, so the report is committed with the run that made it and the runner's tests (tests/test_routeload.py,
under a second, read fixtures only) run in pytest.

The sizing sweeps (`python -m ifdyn.studies.dpd_sizing`, 49 points, 10 min 18 s on 4 jobs, and
`python -m ifdyn.studies.ccd_sizing`, 52 points, 14 min 19 s on 3 jobs, each point of 7 ngspice runs on
8 cores) are design studies and are not run in CI.
