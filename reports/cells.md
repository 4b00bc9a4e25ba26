# Cells

Area from signoff's CELL.area_um2 figure; device count from cells/CELL.spice; CLK to Y is the worst of
the CLK bench over every input (reports/bench.md). Run: `signoff run signoff/ifdyn.toml` (signoff 1.6c),
2026-12-22, on the commit that adds the CCD OR16 and the footless OR16 to the library, verdict SIGNOFF
OPEN (routed, liberty, arcs pending; spec pending for the DFD at ss -40 C and the DPD's CLK to Y at tt
and ss).

| cell | width | area | devices | CLK to Y, tt | CLK to Y, ss 125 C |
|---|---|---|---|---|---|
| ifdyn_sfld_or8_1 | 7.20 um | 27.216 um2 | 12 | 0.127 ns | 0.200 ns |
| ifdyn_sfld_or16_1 | 11.04 um | 41.731 um2 | 20 | 0.153 ns | 0.246 ns |
| ifdyn_dfd_or8_1 | 13.44 um | 50.803 um2 | 23 | 0.455 ns | 0.896 ns |
| ifdyn_dpd_or16_1 | 30.72 um | 116.12 um2 | 45 | 0.738 ns | 1.482 ns |
| ifdyn_ccd_or16_1 | 13.92 um | 52.618 um2 | 30 | 0.481 ns | 0.772 ns |
