# CI budget (F12, M1, W3)

The limit is the specification's: CI ends within 60 minutes on a 2-core machine, which the plan splits
into at most 15 minutes serial and 80 core-minutes parallel (architecture section 8). The measured column
is read from the timestamps of one whole `bash .ci/run` on a clean clone under `taskset -c 0,1`, with
build/venv made from nothing and an empty HOME: 2026-12-23, commit c9653d1 (the repairs of issue 17),
exit 0, 25 minutes 30 seconds. Steps run in the specification's order, the central cells first. The
crossing bench joined in commit 567e8a5, whose run, timed the same way, took 25 minutes 44 seconds
(exit 0); its row is read from that run.

The ten-cell column projects each step to the plan's ten library cells (SFLD OR4, OR8 and OR16, DFD OR8
and OR16, DPD OR16, CCD OR16, footed OR8, footed AND3, dual-rail XOR2: 99 data inputs against 64 now).
Each step is scaled by what drives it, as the table says. The characterisation count assumes three leg
classes for the AND3 and two for the XOR2, and one for every OR.

| step | what it runs | measured, 5 cells, 2 cores | scaled by | projected, 10 cells, 2 cores |
|---|---|---|---|---|
| pytest, build/venv made first | kit, template, views, kit LVS, bench decks on stand-in cells, energy and hold checks on the schematic, characteriser, vectors, bad input, pin access on the boxed-CLK case | 145 s | families, 4 to 7: x1.5 | 220 s |
| make views, `signoff extract` | 5 cells, 15 bench decks | 2 s | cells: x2 | 4 s |
| make lib | ifdyn/char at tt and ss, 459 ngspice runs a corner, cells in parallel | 503 s (tt 256 s, ss 247 s) | runs a corner, 459 to about 1114: x2.43 | 1222 s |
| make pinaccess | OpenROAD pin access, 168 placements a cell | 237 s | pins, 74 to 119: x1.6 | 380 s |
| signoff run signoff/ifdyn.toml | drawn checks, logic, rebuilt, liberty, arcs (476 items) and spec (CLK bench on the first and last pin of each class at tt, ss 125 C and ss -40 C; noise at tt and ss) | 423 s (arcs 423 s and spec 387 s side by side) | arcs by inputs x1.55, spec by pins benched x2.4, half the core-seconds each | 836 s |
| make pinsweep | the CLK bench on every pin at tt, and on the bench's pins, 10 ngspice runs | 205 s | inputs: x1.55 | 318 s |
| signoff run signoff/ifdyn_study.toml | drawn checks and the fs keeper hold | 5 s | cells: x2 | 10 s |
| make crossing | the OR16 crossing structures, signoff's drawn checks on them and the fs hold with every Metal2 track over N driven | 11 s | OR16 cells: x1 (the DFD OR16 would add one) | 17 s |
| make energy | 8 ngspice runs, the OR16 cells against the kit tree | 9 s | fixed | 9 s |
| make test in all | | 1529 s (25 min 30 s); 1544 s with the crossing bench | | 3016 s (50 min) |

The projection comes to 50 of the 60 minutes before the block, the decks, the stdcell sweep, the case
score and the setup and hold searches, which are not in CI yet. Each will be measured here before it is
added (V3). Characterisation is the step that grows most, because each class needs three tables a
corner. Cutting the CLK bench to the first and last pin of each class took the library's signoff from
986 s to 423 s on 2 cores (the run of the previous commit, cd5348b, timed the same way, took 32 minutes
21 seconds in all). The every-pin sweep that checks that cut costs 205 s, once at tt. The noise bench
sets every input at once, so it has no pin loop to cut.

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
