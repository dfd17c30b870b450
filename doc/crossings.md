# Crossing runs

The five corners of sign-off pair slow silicon with cold and a low supply, and fast silicon with heat and a high one. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, outside CI. Every figure here comes from

    make crossings

on the design of this commit, which runs `bench/crossings.sh` with the corners of `signoff/crossings/crossings.toml` and writes one folder and log a case into `build/crossings/`. The bitcell and the column-pair slice are simulated extracted, the decoder and latches as schematics, as in sign-off. Each row of `signoff/cutover_bank.toml` that the bench feeds is judged at the crossing. The macro and power benches were not run here, because they are not the shortest bench of any block.

| Corner | Process | Core (fast, low) | Temperature | Wires |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V, 0.945 V | -20 C | wcs |
| ff_hot_low | ff | 1.08 V, 0.855 V | 85 C | bcs |
| ss_bcs | ss | 1.08 V, 0.855 V | -20 C | bcs |
| ff_wcs | ff | 1.32 V, 0.945 V | 85 C | wcs |

## Supply and temperature crossings

| Figure | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| restore_ratio_fast | 0.626 | 0.626 | 0.578 | 0.647 | below 1.0 |
| write_ratio_fast | 0.671 | 0.763 | 0.688 | 0.762 | below 1.0 |
| precharge_margin_fast (ns) | 0.109 | 0.114 | 0.196 | 0.077 | at least 0 |
| precharge_margin_fast, PRE 0.25 ns late or early (ns) | 0.100 | 0.086 | 0.150 | 0.065 | at least 0 |
| write_ratio_fast, PRE 0.25 ns late or early | 0.897 | 0.761 | 0.686 | 0.906 | below 1.0 |
| halfselect_fast | 0 | 0 | 0 | 0 | 0 |
| restore_ratio_low | 0.425 | 0.482 | 0.436 | 0.492 | below 1.0 |
| write_ratio_low | 0.494 | 0.634 | 0.522 | 0.598 | below 1.0 |
| precharge_margin_low (ns) | 0.181 | 0.113 | 0.287 | 0.090 | at least 0 |
| precharge_margin_low, PRE 0.25 ns late or early (ns) | 0.168 | 0.111 | 0.259 | 0.093 | at least 0 |
| halfselect_low | 0 | 0 | 0 | 0 | 0 |
| read_snm, worst of 50 (mV) | 204.2 | 121.8 | | | at least 60 |
| write_snm, worst of 50 (mV) | 383.3 | 335.6 | | | at least 200 |
| leakage on the low-mode rail (nA) | 0.50 | 619.8 | | 662.5 | 500, stretch |

The skew cases are the worst of PRE 0.25 ns late and early at the sources, with the always-on rail at 1.32 and 1.08 V.

Every block works at every crossing and every row that binds is met. The wire corner moves the column figures by a few percent against the process corner that it crosses, and ss with bcs wires is no worse than ss_cold. The leakage row's own condition is the fast corner at 0.945 V, so the 619.8 nA at ff_hot_low (0.855 V) only shows that the stretch row is missed there too.

## Always-on rail below the core

The always-on rail drives PRE, WLE, WE and FAST. Here the core is at 1.32 V in fast mode and the always-on rail at 1.08 V or 1.2 V. column_fast runs at ff_hot (core 1.32 V) and at tt with `vdd = 1.32`. leakage runs idle in fast mode (`vidle = 1.32`, FAST high at the always-on level), as the idle_fast bench does.

| Case | write_ratio_fast | restore_ratio_fast | precharge_margin_fast (ns) | halfselect_fast | idle current from the core (nA) |
|---|---|---|---|---|---|
| ff_hot, always-on 1.08 V | 0.936 | 0.744 | 0.089 | 0 | 1811 |
| ff_hot, always-on 1.2 V | 0.842 | 0.697 | 0.078 | 0 | 928 |
| tt at 1.32 V, always-on 1.08 V | 0.892 | 0.777 | 0.109 | 0 | 49 |
| tt at 1.32 V, always-on 1.2 V | 0.779 | 0.704 | 0.096 | 0 | 21 |

The column works in every case, and the ff_hot case at 1.08 V is kept as the rows write_ratio_fast_aon_low and restore_ratio_fast_aon_low, which CI runs. While idle, PRE and FAST are high at the always-on level, so the PMOS of their first gates sits up to 0.24 V below its source. Those PMOS are minimum and 0.5 um long, so at ff_hot the idle current is 1.8 uA against 0.9 uA at 1.2 V. The `idle_fast` bench keeps the 1.08 V case as the row idle_fast_aon, which CI runs. Before the precharge was turned off by WLE as well, its 4 um PRE PMOS and the latches' 0.6 um PRE inverters drew 25.4 uA here.
