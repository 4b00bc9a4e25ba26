# Cells

Area from signoff's CELL.area_um2 figure; device count from cells/CELL.spice. Run: `signoff run
signoff/ifdyn.toml` (signoff 1.6c), 2026-12-22, verdict SIGNOFF OPEN (routed, liberty, arcs pending).

| cell | width | area | devices | CLK-to-Y, one leg on (probe bench, doc/rules.md) |
|---|---|---|---|---|
| ifdyn_sfld_or8_1 | 7.20 um | 27.216 um2 | 12 | not measured |
| ifdyn_dfd_or8_1 | 10.56 um | 39.917 um2 | 17 | 0.74 ns tt 1.2 V 25 C; 1.68 ns ss 1.08 V 125 C |

The DFD delays are from the schematic-level probe in ifdyn/circuits/sizes.py (fan-in 16 legs, 5 fF on Y),
not from the extracted cell; Liberty will replace them.
