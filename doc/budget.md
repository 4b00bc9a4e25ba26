# CI budget (F12, M1)

The limit is the specification's: CI ends within 60 minutes on a 2-core machine, which the plan splits
into at most 15 minutes serial and 80 core-minutes parallel (architecture section 8). The 2-core column
is read from the timestamps of one whole `bash .ci/run` on a clean clone under `taskset -c 0,1`, with
build/venv made from nothing and an empty HOME (2026-12-23, commit cd5348b, the repairs of issue 16, exit
0, 180 tests passed and one listed miss). The 8-core column is from runs of the same commit on this
machine, each step alone, unless marked.

| step | runs | 8 cores | 2 cores |
|---|---|---|---|
| pytest, build/venv made first (kit, template, views of four families at fan-in 4/8/16, kit LVS 8 runs, bench decks on stand-in cells, second simulation, energy checks on the schematic, the characteriser and vector checks, pin access on the boxed-CLK case 1 OpenROAD run) | 1 | 144 s | 185 s |
| make views and `signoff extract` of 5 cells | 1 | 8 s | 2 s |
| make lib: ifdyn/char at tt and ss, 459 ngspice runs a corner (3 tables of 25 points a cell: A to Y and two CLK side states; 3 leakage states; one capacitance run a pin), cells in parallel (doc/liberty.md) | 918 | 6 min 2 s with the views (make update, 5 jobs, while a sizing sweep shared the machine) | 512 s |
| make pinaccess: OpenROAD pin access, 168 placements a cell, one process a cell in parallel | 5 | 115 s (three cells, earlier) | 235 s |
| signoff run signoff/ifdyn.toml: drawn checks, logic, rebuilt, liberty, arcs (476 items re-simulated) and spec (CLK bench of every input at tt, ss 125 C and ss -40 C, twice for the CCD's held inputs; noise bisection of 10 transients at tt and ss) | 1 | 418 s | 986 s (arcs 673 s, spec 985 s, in parallel) |
| signoff run signoff/ifdyn_study.toml (drawn checks and the fs hold, 5 ngspice processes) | 1 | 14 s (three cells, earlier) | 12 s |
| make energy: signoff extract of 5 cells, then 8 ngspice runs (reports/ccd_energy.md) | 1 | 19 s | 10 s |
| make test in all | | | 32 min 21 s |

The whole run took 32 minutes 21 seconds against the 60-minute limit. The library's signoff is the
largest step: its spec check runs the CLK bench of every input at three corners, and the CCD's bench
runs each input twice since its inputs may be held through precharge. make lib grew from 343 s to 512 s
with the second CLK table of each class (the side state the vectors leave out). The decks, the stdcell
sweep and the block are not in CI yet, and each is measured here before it is added (V3). The sizing
sweeps (`python -m ifdyn.studies.dpd_sizing`, 49 points, 10 min 18 s on 4 jobs, and
`python -m ifdyn.studies.ccd_sizing`, 52 points, 14 min 19 s on 3 jobs, each point of 7 ngspice runs)
are design studies and are not run in CI.
