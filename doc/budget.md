# CI budget (F12)

Limit (architecture section 8): 20 min serial and 160 core-min parallel, about 100 min on 2 cores.
Measured on this machine, 2026-12-22, one run each.

| step | runs | measured | 2-core estimate |
|---|---|---|---|
| install (pip pytest) | 1 | 3 s | 3 s |
| pytest (kit, template, views at fan-in 4/8/16, kit LVS 4 runs of about 5.6 s) | 1 | 26 s | 26 s |
| make views (2 cells) | 1 | 4 s | 4 s |
| signoff run signoff/ifdyn.toml (drc, abutment, lvs, pex, lef, original, logic, rebuilt, lock) | 1 | 15 s wall, 67 s CPU | 40 s |
| total | | about 48 s | about 75 s |
