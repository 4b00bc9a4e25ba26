# Cells

Area from signoff's CELL.area_um2 figure; device count from cells/CELL.spice; CLK to Y is the worst of
the CLK bench over every input (reports/bench.md). Run: `signoff run signoff/ifdyn.toml` (signoff 1.6c),
2026-12-23, on the commit that draws the input landings (issue 18), verdict SIGNOFF OPEN (routed
pending; spec pending for the DFD at ss -40 C and the DPD's CLK to Y at tt and ss).

| cell | width | area | devices | CLK to Y, tt | CLK to Y, ss 125 C |
|---|---|---|---|---|---|
| ifdyn_sfld_or8_1 | 7.20 um | 27.216 um2 | 12 | 0.130 ns | 0.206 ns |
| ifdyn_sfld_or16_1 | 11.04 um | 41.731 um2 | 20 | 0.158 ns | 0.256 ns |
| ifdyn_dfd_or8_1 | 13.44 um | 50.803 um2 | 23 | 0.466 ns | 0.917 ns |
| ifdyn_dpd_or16_1 | 30.72 um | 116.12 um2 | 54 | 0.751 ns | 1.509 ns |
| ifdyn_ccd_or16_1 | 15.84 um | 59.875 um2 | 30 | 0.480 ns | 0.823 ns |
