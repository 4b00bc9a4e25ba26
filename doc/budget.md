# CI budget (F12, M1)

The limit is the specification's: CI ends within 60 minutes on a 2-core machine, which the plan splits
into at most 15 minutes serial and 80 core-minutes parallel (architecture section 8). Every step below
was measured on this machine on 2026-12-22, once with all 8 cores and once under `taskset -c 0,1` (two
cores), as part of one `make test`. The signoff and make views rows were measured before the pin-access
step was added and are unchanged by it.

| step | runs | 8 cores | 2 cores |
|---|---|---|---|
| build/venv (pip, pinned pytest), first run only | 1 | within the clean-clone run below | same |
| pytest (kit, template, views at fan-in 4/8/16, kit LVS 4 runs, bench decks on stand-in cells 13 ngspice runs, second simulation 2 runs, pin access on the boxed-CLK case 1 OpenROAD run of 52 s) | 1 | 102 s | 107 s |
| make views (2 cells, 6 bench decks) | 1 | 4 s | 5 s |
| signoff run signoff/ifdyn.toml: drawn checks, logic, rebuilt | 1 | 15 s | 55 s |
| signoff run signoff/ifdyn.toml: spec, 10 ngspice processes (CLK bench 8 inputs x 2 evaluations at tt, ss 125 C, ss -40 C; noise bisection 9 transients at tt and ss; two cells) | 10 | 43 s | 118 s |
| make pinaccess: OpenROAD pin access, 168 placements a cell, one process a cell in parallel | 2 | 52 s | 55 s (one cell a core) |
| signoff run signoff/ifdyn_study.toml (drawn checks and the fs hold, 2 ngspice processes) | 1 | 7 s | 10 s |
| make test in all | | 3 min 41 s (the whole clean-clone CI run) | 4 min 51 s (build/venv already made) |

The 2-core total is about 5 minutes against the 60-minute limit. The characteriser, the decks, the
stdcell sweep and the block are not in CI yet: each is measured here before it is added (V3).

A whole `bash .ci/run` on a clean clone, with build/venv made from nothing, took 3 min 41 s on 8 cores
(2026-12-22, exit 0, 63 tests passed).
