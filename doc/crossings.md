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
| restore_ratio_fast | 0.545 | 0.522 | 0.518 | 0.537 | below 1.0 |
| write_ratio_fast | 0.647 | 0.738 | 0.656 | 0.751 | below 1.0 |
| precharge_margin_fast (ns) | 0.099 | 0.105 | 0.179 | 0.071 | at least 0 |
| halfselect_fast | 0 | 0 | 0 | 0 | 0 |
| restore_ratio_low | 0.271 | 0.335 | 0.281 | 0.298 | below 1.0 |
| write_ratio_low | 0.493 | 0.609 | 0.514 | 0.577 | below 1.0 |
| precharge_margin_low (ns) | 0.184 | 0.092 | 0.312 | 0.070 | at least 0 |
| halfselect_low | 0 | 0 | 0 | 0 | 0 |
| read_snm, worst of 50 (mV) | 204.2 | 121.8 | | | at least 60 |
| write_snm, worst of 50 (mV) | 383.3 | 335.6 | | | at least 200 |
| leakage on the low-mode rail (nA) | 0.52 | 583.5 | | 622.4 | 500, stretch |

Every block works at every crossing and every row that binds is met. The wire corner moves the column figures by a few percent against the process corner that it crosses, and ss with bcs wires is no worse than ss_cold. The leakage row's own condition is the fast corner at 0.945 V, so the 583.5 nA at ff_hot_low (0.855 V) only shows that the stretch row is missed there too.

## Always-on rail below the core

The always-on rail drives PRE, WLE, WE and FAST. Here the core is at 1.32 V in fast mode and the always-on rail at 1.08 V or 1.2 V. column_fast runs at ff_hot (core 1.32 V) and at tt with `vdd = 1.32`. leakage runs idle in fast mode (`vidle = 1.32`, FAST high at the always-on level), which its own row does not cover.

| Case | write_ratio_fast | restore_ratio_fast | precharge_margin_fast (ns) | halfselect_fast | idle current from the core (nA) |
|---|---|---|---|---|---|
| ff_hot, always-on 1.08 V | 0.890 | 0.707 | 0.088 | 0 | 25448 |
| ff_hot, always-on 1.2 V | 0.819 | 0.613 | 0.075 | 0 | 2935 |
| tt at 1.32 V, always-on 1.08 V | 0.846 | 0.729 | 0.108 | 0 | 952 |
| tt at 1.32 V, always-on 1.2 V | 0.746 | 0.626 | 0.093 | 0 | 61 |

The column works in every case, and the ff_hot case at 1.08 V is kept as the rows write_ratio_fast_aon_low and restore_ratio_fast_aon_low, which CI runs. The idle current is the cost of inputs that are ratioed rather than level-shifted. While idle, PRE is high at the always-on level, so about 50 um of PMOS gated by PRE (the pg1 and pg2 pull-ups of eight precharge columns and the latch inverters) sits 0.24 V below its source and conducts against the NMOS that holds each gate low. At ff_hot that is 25 uA, about 34 uW, against 2.9 uA with the always-on rail at 1.2 V. No row of the specification covers fast-mode idle current, so nothing here is missed. A level shifter on PRE would remove the current at the cost of a stage in the precharge-off path, whose margin is 0.067 ns at ff_hot.
