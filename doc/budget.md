# CI budget (F12, M1)

The limit is the specification's: CI ends within 60 minutes on a 2-core machine, which the plan splits
into at most 15 minutes serial and 80 core-minutes parallel (architecture section 8). Every step below
was measured on this machine on 2026-12-22 with five library cells (SFLD OR8 and OR16, DFD OR8, DPD
OR16, CCD OR16), on the commit that adds the CCD OR16: the 2-core column under `taskset -c 0,1`, each
step run alone after a clean-clone CI run had made build/venv; the 8-core column from the previous
measurement with three cells, unless marked.

| step | runs | 8 cores | 2 cores |
|---|---|---|---|
| build/venv (pip, pinned pytest), first run only | 1 | within the clean-clone run below | same |
| pytest (kit, template, views of four families at fan-in 4/8/16, kit LVS 8 runs, bench decks on stand-in cells 13 ngspice runs, second simulation 2 runs, energy checks 5 runs, pin access on the boxed-CLK case 1 OpenROAD run of 52 s) | 1 | 145 s (five cells, in the CI run below) | 147 s |
| make views (5 cells, 15 bench decks) | 1 | 8 s (three cells) | 1 s |
| signoff run signoff/ifdyn.toml: drawn checks, logic, rebuilt, liberty, arcs (476 items re-simulated) and spec with 25 ngspice processes (CLK bench 8 or 16 inputs x 2 evaluations at tt, ss 125 C, ss -40 C; noise bisection 9 transients at tt and ss; five cells) | 1 | 222 s for arcs and 186 s for spec (five cells, in the clean-clone run below) | 952 s |
| make pinaccess: OpenROAD pin access, 168 placements a cell, one process a cell in parallel | 5 | 115 s (three cells) | 370 s |
| signoff run signoff/ifdyn_study.toml (drawn checks and the fs hold, 5 ngspice processes) | 1 | 14 s (three cells) | 16 s |
| make energy: signoff extract of 5 cells, then 4 ngspice runs in one process (reports/ccd_energy.md) | 1 | 26 s | 21 s |
| make lib: signoff extract of 5 cells, then ifdyn/char at tt and ss, 359 ngspice runs a corner (12 tables, 5 leakage sets, 69 capacitance runs), cells in parallel (doc/liberty.md) | 718 | about 130 s a corner with 4 jobs | 343 s |
| make test in all | | 13.8 min (the clean-clone CI run below) | 31 min, the sum of the steps |

The 2-core total is about 31 minutes against the 60-minute limit: pytest 147 s, views 1 s, make lib 343 s,
the library's signoff 952 s, pin access 370 s, the study 16 s and make energy 21 s, each measured alone.
The signoff run grew from 369 s (three cells, no Liberty) to 952 s with the two 16-input cells, whose CLK
benches time every input at three corners, and with the arcs check re-simulating the Liberty. The decks,
the stdcell sweep and the block are not in CI yet: each is measured here before it is added (V3). The
sizing sweeps (`python -m ifdyn.studies.dpd_sizing`, 49 points, and `python -m ifdyn.studies.ccd_sizing`,
39 points, each of 7 ngspice runs) are design studies and are not run in CI.

A whole `bash .ci/run` on a clean clone, with build/venv made from nothing and an empty HOME, took 828 s
on 8 cores (2026-12-22, the commit that adds the characteriser, exit 0, 127 tests passed).
