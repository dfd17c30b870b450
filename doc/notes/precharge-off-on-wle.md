# Precharge turned off by WLE as well as PRE

The precharge used to turn off on PRE alone, through one inverter per column. The routed sequencer puts PRE at the macro's pins 69 to 162 ps after WLE, and the column benches drove both from one instant, so nothing bounded the overlap. We gave the column benches a `skew` parameter that moves every PRE edge against WLE at the sources, and timed the margin from the earlier of the two pin edges. On the old slice at ff_hot in fast mode (`signoff sim signoff/cutover_bank.toml column_fast --corner ff_hot --at skew=...`, extracted):

| PRE late by | Precharge margin | Fast write ratio | Same, always-on rail at 1.08 V |
|---|---|---|---|
| 0.099 ns | -0.011 ns | 1.060 | 1.099 |
| 0.25 ns | -0.163 ns | 1.766 | 1.809 |

The first leg's gate is now pg1 = NAND(PRE, wleb), with wleb from an NMOS-heavy inverter on WLE in each column. MPPW pulls pg1 up as soon as WLE rises, and MNPW in the pull-down stack keeps a late PRE from fighting it. The PRE side only holds pg1 high through the latch phase, so MPPH is a minimum 0.5 um long device. The second leg follows pg1 through a transmission gate in low mode, and its own WLE path (wleb2) is passed from wleb only in low mode, so it adds no switched load in fast mode.

## Two cuts that missed other rows

- The first cut sized the WLE path for speed (MPPW 3 um, both legs on pg1 through a 2 um transmission gate, first leg 3 um) and was drawn with pg1 on a long Metal2 track beside its bitline. Every skew row was met, but power at tt rose from 132.8 to 159.5 uW (limit 150). A split with each device on its own zero-volt source showed why: per column MPPW drew 2.97 uA and the WLE inverter 1.54 uA against 1.48 uA for the old PRE inverter. wleb and pg1 swing on every access, and the old design got the charge of its inverter's input from the PRE pin.
- The second cut took the load off both nodes (MPPW and MNPW 2 um, first leg 2.5 um, equaliser 0.5 um, the second leg's WLE path in low mode only, pg1 kept in the middle of the cell with 1.7 fF of wire). Power came to 143.6 uW, but the pin charge rose to 37.71 uW (limit 36.21), because the pull-up that held pg2 through the latch phase sat on PRE and needed a Metal4 jumper.

The holding pull-up on pg2 became the PMOS half of a transmission gate to pg1 (MPSL, gate fastc), and MPPH and the latch's PRE inverter went to 0.15 um. The block is 16.99 um tall against 20.51 um for the first cut.

## Result

Drawn and extracted, at every corner (`signoff sim` of column_fast, column_low and power):

| Row | Before | After |
|---|---|---|
| precharge margin, PRE 0.25 ns late or early, ff_hot, fast and low, always-on rail 1.32 and 1.08 V | -0.163 ns | at least 0.063 ns |
| fast write ratio, same cases | 1.809 | at most 0.933 |
| fast write ratio, always-on rail 1.08 V | 0.890 | 0.936 |
| fast restore ratio, ff_hot | 0.554 | 0.666 |
| power at tt | 132.8 uW | 142.7 uW |
| pin charge at tt | 33.45 uW | 32.05 uW |

The restore ratio is worse because pg1 now falls through two NMOS in series and the first leg is narrower. The fast write ratio with the always-on rail at 1.08 V is the tightest row left; the extra WLE load per slice slows the WLE edge that starts EN.
