# CI budget (F12, M1, W3)

The limit is the specification's: CI ends within 60 minutes on a 2-core machine, which the plan splits
into at most 15 minutes serial and 80 core-minutes parallel (architecture section 8). The measured column
is read from the timestamps of one whole `bash .ci/run` on a clean clone under `taskset -c 0,1`, with
build/venv made from nothing and an empty HOME: 2026-12-23, commit 8500885 (issue 18, with the input
landings), exit 0, 37 minutes 56 seconds. Steps run in the specification's order, the central cells
first. The previous column is the run of commit 567e8a5 timed the same way (25 minutes 44 seconds).

The machine ran about 1.2 times slower than for the previous run: the steps whose code did not change
(pytest, signoff's arcs, the pin sweep, the crossing bench) took 1.15 to 1.27 times as long. Two steps
grew for reasons of their own:
- Pin access. OpenROAD takes about three times as long on the landings as on the old 0.16 um strips
  (ifdyn_sfld_or8_1 alone, one thread, 168 placements: 105 s against 36 s with the LEF of 2cea954).
- Characterisation. The CLK tables now run 8 ns of evaluation before the later inputs, not 6 ns,
  because the DPD OR16 at ss did not settle in 6 ns (doc/liberty.md).

The ten-cell column projects each step to the plan's ten library cells (SFLD OR4, OR8 and OR16, DFD OR8
and OR16, DPD OR16, CCD OR16, footed OR8, footed AND3, dual-rail XOR2: 99 data inputs against 64 now).
Each step is scaled by what drives it, as the table says. The characterisation count assumes three leg
classes for the AND3 and two for the XOR2, and one for every OR.

| step | what it runs | previous, 567e8a5 | measured, 8500885, 5 cells, 2 cores | scaled by | projected, 10 cells, 2 cores |
|---|---|---|---|---|---|
| pytest, build/venv made first | kit, template, views, kit LVS, bench decks on stand-in cells, energy and hold checks on the schematic, characteriser, vectors, bad input, pin access on the boxed-CLK case, landings, route-load reader | 145 s | 178 s | families, 4 to 7: x1.5 | 267 s |
| make views, `signoff extract` | 5 cells, 15 bench decks | 2 s | 4 s | cells: x2 | 8 s |
| make lib | ifdyn/char at tt and ss, 459 ngspice runs a corner, cells in parallel | 503 s | 703 s (tt 380 s, ss 323 s) | runs a corner, 459 to about 1114: x2.43 | 1708 s |
| make pinaccess | OpenROAD pin access, 168 placements a cell, and the landing check | 237 s | 595 s | pins, 74 to 119: x1.6 | 952 s |
| signoff run signoff/ifdyn.toml | drawn checks, logic, rebuilt, liberty, arcs (476 items) and spec (CLK bench on the first and last pin of each class at tt, ss 125 C and ss -40 C; noise at tt and ss) | 423 s | 521 s (arcs 472 s beside spec) | arcs by inputs x1.55, spec by pins benched x2.4, half the core-seconds each | 1030 s |
| make pinsweep | the CLK bench on every pin at tt, and on the bench's pins, 10 ngspice runs | 205 s | 236 s | inputs: x1.55 | 366 s |
| signoff run signoff/ifdyn_study.toml | drawn checks and the fs keeper hold | 5 s | 12 s | cells: x2 | 24 s |
| make crossing | the OR16 crossing structures, signoff's drawn checks on them and the fs hold with every Metal2 track over N driven | 11 s | 14 s | OR16 cells: x1 (the DFD OR16 would add one) | 20 s |
| make energy | 8 ngspice runs, the OR16 cells against the kit tree | 9 s | 12 s | fixed | 12 s |
| make test in all | | 1544 s (25 min 44 s) | 2276 s (37 min 56 s) | | 4387 s (73 min) |

The five cells fit in 38 of the 60 minutes. The ten-cell projection does not: 73 minutes on this
run's machine, and about 61 at the previous run's speed, before the block, the decks, the stdcell sweep,
the case score and the setup and hold searches join CI. This is open in signoff/pending
(plan:review:V3). Pin access is the step that grew most. Cells are placed on the 0.48 um site grid, so in one
block only 7 phases against the 0.42 um Metal2 tracks occur (multiples of 60 nm modulo 420 nm, shifted by
the core's offset), while `make pinaccess` places each cell at all 84 phases of the 5 nm grid. Cutting it to the site-grid phases
would narrow what the check covers, so it was not done here. Characterisation grows most in the ten-cell
column, because each class needs three tables a corner. Cutting the CLK bench to the first and last pin
of each class took the library's signoff from 986 s to 423 s on 2 cores (the run of commit cd5348b). The
every-pin sweep that checks that cut costs 236 s, once at tt. The noise bench sets every input at once,
so it has no pin loop to cut.

`make route-load` runs outside CI. Its four ORFS runs (the domino block and the static reference at
40 % and 55 %) and their kit DRC took 6 minutes on 8 threads (reports/route_load.md, commit 0111e56,
two threads a run). On one thread a run, as on the 2-core machine, each took 336 to 374 s in ORFS and
83 to 94 s in the kit DRC (the runner's clock, the pass of the same netlists on 4 threads that preceded
it), so two at a time need about 15 minutes. With the ten-cell projection of 50 minutes that passes the
60, so the report is committed with the run that made it and the runner's tests (tests/test_routeload.py,
under a second, read fixtures only) run in pytest.

The sizing sweeps (`python -m ifdyn.studies.dpd_sizing`, 49 points, 10 min 18 s on 4 jobs, and
`python -m ifdyn.studies.ccd_sizing`, 52 points, 14 min 19 s on 3 jobs, each point of 7 ngspice runs on
8 cores) are design studies and are not run in CI.
