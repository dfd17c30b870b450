# Cutover-Bank datasheet

Cutover-Bank is a 32-word by 4-bit static memory on IHP SG13G2, built from sg13_lv devices under logic rules. It holds the sequencer tables of a power-management chip and keeps them while the chip lowers its core rail. The speed pin FAST selects fast mode, with 100 MHz accesses from a 1.08 to 1.32 V core rail, or low mode, with 25 MHz accesses from 0.855 to 0.945 V. In low mode a second precharge leg and a second write leg are switched in. The array is 16 rows by 8 columns of 6T cells, and A[0] selects one column of each pair through a 2:1 transmission-gate mux. A small sequencer (`rtl/cb_seq.sv`) on the always-on rail makes the phases from a 400 MHz clock.

Every figure below names the run that made it and says whether it comes from the model, the schematic or the extracted layout. "Extracted" means that the bitcell (all 128 cells) and the column-pair slice with all its blocks were simulated from their drawn layouts, with capacitance only, while the decoder, the input latches and the bench drivers were schematic. Unless stated otherwise the run is `signoff run signoff/cutover_bank.toml`, and its figures are in `build/signoff/cutover_bank/spec/values.csv`.

## Ports

| Port | Direction | Level | Capacitance | Function |
|---|---|---|---|---|
| VDD | supply | core rail | | 1.08 to 1.32 V in fast mode, 0.855 to 0.945 V in low mode |
| VSS | ground | | | substrate and NMOS bulk |
| A[4:0] | input | core | 4.3 fF | A[0] column of the pair, A[4:1] row. Word w sits in row w[4:1] |
| D[3:0] | input | core | 4.8 fF | write data |
| Q[3:0] | output | core | | read data, valid from read access until the next PRE. The read access and the model's agreement hold for 10 fF on each Q. With a further gate input on each Q, the model's fast read access at fs_hot is more than 10% short of the transistors when the phase pins are driven by the routed sequencer's cells (run outside CI, model against the extracted macro) |
| PRE | input | always-on | 78 fF | precharge phase, high while idle |
| WLE | input | always-on | 80 fF | wordline phase |
| WE | input | always-on | 99 fF | write, stable over the access |
| FAST | input | always-on | 118 fF | 1 fast, 0 low, changed only while idle |

The capacitances are charge over swing at tt from the `power` bench (extracted). The always-on rail is 1.08 to 1.32 V and may sit up to 0.24 V below a fast-mode core. The phase inputs land only on gates, so no level shifter is needed in either direction. The first gates that PRE and FAST hold high while idle either have an NMOS that outweighs their PMOS or a long, minimum PMOS, so the idle current stays small when the always-on rail is the lower one (see Idle current). The WLE inverters of the decoder and the precharge are ordinary or NMOS-heavy inverters whose PMOS is also left 0.24 V below its source in that case, but only while WLE is high. Q is a static CMOS output on the core rail.

## Modes and phases

An access is a precharge phase, a wordline phase and a latch phase, each a whole number of 2.5 ns ticks of the sequencer's clock. PRE falls and WLE rises on the same edge. At the macro's pins either may lead the other by up to 0.25 ns, because each column turns its precharge off on whichever comes first. The sequencer's routed outputs stay within 0.135 ns of each other (`flow` bench, late against early arrival over both of its corners), and the timed model makes an access unknown when PRE falls more than 0.25 ns after WLE rises.

| Phase | Fast ticks | Low ticks | What happens |
|---|---|---|---|
| IDLE | | | PRE high, bitlines held at VDD. FAST may change only here |
| PRE | 1 (2.5 ns) | 4 (10 ns) | bitlines restored, A and D pass the input latches and are decoded behind a low WLE |
| WL | 2 (5 ns) | 8 (20 ns) | one wordline high. A read discharges BL or BLB, a write pulls DL or DLB through the mux |
| LAT | 1 (2.5 ns) | 4 (10 ns) | wordline and precharge off, bitlines and Q hold, the client samples Q |

Accesses run back to back at exactly 4 ticks (10 ns) in fast mode and 16 ticks (40 ns) in low mode. The sequencer registers a request in IDLE and on the last LAT tick, and it passes through IDLE for one tick when the requested mode differs from the current one.

## Timing of A and D

A and D pass the input latches while PRE is high. They must be valid from the clock edge that takes the request until one tick (2.5 ns) after PRE falls. The latches close through a local inverter as PRE falls, on the same edge that raises WLE, so a change on that edge races the latch. The clients of the macro and column benches change A and D exactly one tick after PRE falls, and the timed model turns any change within that hold time into an unknown word.

The address must also reach the selected wordline within the precharge phase. From the A pin through the open latch and the decoder to the wordline at 50%, with WLE held high, this takes at most 0.68 ns in fast mode and 1.55 ns in low mode (ss_cold, `model` bench, schematic decoder), against phases of 2.5 ns and 10 ns.

## Cutover

The chip selects low mode (FAST = 0) and waits for IDLE before it lowers the core rail, and it raises the rail again before it selects fast mode. Low mode works at any core level from 0.855 to 1.32 V, so the ramp may run while low-mode accesses continue. The cells hold their data through the ramps in both directions. The `macro` bench runs the whole sequence with the sequencer in Icarus: four words (rows 0 and 15, both columns) written and read in fast mode, the rail lowered in 50 ns and read in low mode, the complements written and read, the rail raised and read in fast mode. It reads every word back at every corner (rows function_typical and function, 0 errors, extracted). Every write flips every bit of its word. The client moves A and D one tick after PRE falls, in the middle of every fast-mode wordline, and no other word changes.

## Timing

Read access runs from the WLE pin at half the always-on rail to Q at 90% of the core rail, on the worst bit that reads a 1. Every delay, ratio and margin in this section, and the model's delays and agreement, are taken with PRE and WLE each driven through an inverter and then one cb_wldrv wordline driver for each column-pair slice (one on the column and model benches, four in parallel on the macro bench). The routed sequencer drives PRE, WLE and WE through single sg13g2_buf_1 cells, whose slower edges make every delay from these pins longer. In a run outside CI with those cells on the phase pins (macro with the bitcell and the slice extracted), the write ratio over the select path (latch output to wordline) is above 1.0 at ss_cold, and at ff_hot and tt with the always-on rail at 1.08 V, and the model's read access falls further short of the transistors.

![Read access per corner and mode](img/read_access.png)

| Corner | Fast, macro | Fast, model | Low, macro | Low, model | Model agreement fast, low |
|---|---|---|---|---|---|
| tt | 1.135 ns | 1.136 ns | 2.484 ns | 2.508 ns | 0.13%, 0.02% |
| ss_cold | 1.992 ns | 2.000 ns | 5.129 ns | 5.149 ns | 0.26%, 0.07% |
| ff_hot | 0.802 ns | 0.794 ns | 1.478 ns | 1.481 ns | 0.67%, 0.88% |
| sf_cold | 1.601 ns | 1.602 ns | 3.713 ns | 3.780 ns | 0.37%, 1.14% |
| fs_hot | 1.402 ns | 1.394 ns | 2.532 ns | 2.538 ns | 0.15%, 0.35% |

The limits are 5 ns in fast mode and 15 ns in low mode. The macro columns come from the `macro` bench (extracted). The model columns come from the `model` bench, which runs the decoder with its wordline, the bitline discharge to the buffer's trip point, the output buffer, the write and the restore as separate ngspice runs, writes their delays into a parameter file and runs the timed model `model/cb_macro_model.sv` on it in Icarus. The agreement is taken against one end-to-end read, WLE pin to Q at the far row, on the column benches' circuit, run apart from the runs that feed the model (extracted).

The periphery is sized against the decoder's critical path, from the latch output to a wordline rising through 50%, worst over both predecoders and both address edges. Restore runs from the PRE pin to the far bitline at 90% of the rail after a full write swing, and write from the WLE pin to the far-row bitline at 10% of the rail against the cell. Both must stay below the decoder path, and the worst ratios are these (`column_fast` and `column_low` benches, extracted):

| Ratio | Fast | Low |
|---|---|---|
| restore over decoder | 0.666 (ff_hot) | 0.506 (ff_hot) |
| write over decoder | 0.787 (ff_hot) | 0.615 (ff_hot) |

![Restore and write over the decoder path](img/ratios.png)

The precharge is off at least 0.074 ns in fast mode and 0.082 ns in low mode before the first wordline reaches 10% of the rail (ff_hot), and the half-selected cell of the other column keeps its value at every corner. With the always-on rail at 1.08 V under the 1.32 V core of ff_hot, and PRE and WLE driven through the benches' inverter and cb_wldrv, the fast write ratio is 0.936 and the restore ratio 0.744.

The column benches also run ff_hot with PRE moved 0.25 ns later and 0.25 ns earlier than WLE at the sources, with the always-on rail at 1.32 and 1.08 V. The margin is then taken from the earlier of the two pin edges.

| PRE against WLE | Always-on rail | Margin, fast | Margin, low | Fast write ratio |
|---|---|---|---|---|
| 0.25 ns late | 1.32 V | 0.063 ns | 0.089 ns | 0.789 |
| 0.25 ns late | 1.08 V | 0.082 ns | 0.093 ns | 0.927 |
| 0.25 ns early | 1.32 V | 0.077 ns | 0.084 ns | 0.783 |
| 0.25 ns early | 1.08 V | 0.093 ns | 0.090 ns | 0.933 |

The model's delays at ss_cold, the corner of the longest reads, are given below in ns. The parameter files of every corner are in `model/params/`, copied by `make model-params` from the `model` bench.

| Delay | Fast | Low |
|---|---|---|
| WLE pin to far wordline at 50% | 0.418 | 0.792 |
| WLE pin falling to far wordline at 50% | 0.447 | 0.985 |
| wordline to DLB at the buffer trip | 1.086 | 3.005 |
| DLB at the trip to Q at 90% | 0.496 | 1.352 |
| wordline to far cell written | 0.130 | 0.313 |
| PRE pin to far bitline at 90% | 0.254 | 0.481 |
| A pin to selected wordline, WLE high | 0.676 | 1.550 |

The model reads its delays from a text file of `name value` lines and stops on a missing, repeated, unknown or out-of-range entry. Q goes unknown, or the written word does, when a phase is too short for the corner: a precharge shorter than the restore, an address that changes within the setup or hold time, a wordline that is not up for the bitline time before it goes off, a write wordline shorter than the wordline delay plus the write time, a wordline still on when PRE rises, PRE falling more than 0.25 ns after WLE rises, or FAST or WE changing while PRE is low. A 32-word checkerboard and its inverse, written and read in both modes through the sequencer on the model with each corner's delays, give 0 errors at every corner (row model_checkerboard).

## Power

At tt in fast mode, with reads and writes alternating at 100 MHz, the macro draws 142.7 uW from the core rail (limit 150 uW, `power` bench, extracted). The charge of the macro's own input gates is drawn through the pins by the nets that drive them, as in Liberty. The `power` bench measures it with the last driver stages on rails of their own against an unloaded copy of the drivers in the same deck: 29.8 uW through PRE, WLE and WE from the always-on rail and 2.2 uW through A and D, 32.05 uW in all. The macro drew 132.8 uW before its precharge was also turned off by WLE. Most of the difference is the inverted WLE of each column, which swings on every access.

## Leakage

Idle in low mode at ff_hot (0.945 V, 85 C), with PRE high and both precharge legs on, the macro draws 662.5 nA from the core rail (`leakage` bench, extracted). This misses the stretch limit of 500 nA. A copy of the leakage deck with every instance and device on its own zero-volt source, run once outside CI on the schematic leaves (660 nA there), gave 333 nA in the four slices, 164 nA in the decoder, 104 nA in the 120 array cells outside the slices and 60 nA in the input latches. In the slices about 100 nA is bitline current into the cells, 97 nA keeps the WLE path of the precharge off, and 59 nA leaks through the first-leg EN drivers. The sixteen wordline drivers take 105 nA of the decoder's share. The attempts to bring it down are recorded in `doc/notes/standby-leakage.md`.

## Idle current in fast mode

Idle in fast mode at ff_hot with the core at 1.32 V (`idle_fast` bench, extracted):

| Always-on rail | Core current |
|---|---|
| 1.32 V | 0.870 uA |
| 1.08 V | 1.811 uA |

With the always-on rail at 1.08 V, a high PRE or FAST leaves the PMOS of its first gate 0.24 V below its source. Those PMOS are long and narrow, so the current stays within about twice its value at equal rails.

## Cell stability

The SNM is taken from butterfly curves of the extracted cell at each corner's low-mode rail, over 50 fixed-seed mismatch samples per corner (`snm` bench with `measure/snm.py`). The worst read SNM is 122.1 mV (fs_hot, sample 14, limit 60 mV) and the worst write SNM 318.6 mV (sf_cold, sample 24, limit 200 mV).

| Corner | Read SNM worst, mean, sigma (mV) | Write SNM worst, mean, sigma (mV) |
|---|---|---|
| tt | 166.7, 185.9, 10.7 | 365.3, 384.7, 8.6 |
| ss_cold | 183.6, 200.5, 11.2 | 335.2, 367.7, 10.9 |
| ff_hot | 129.1, 149.5, 10.4 | 369.8, 392.9, 9.3 |
| sf_cold | 191.6, 210.0, 11.3 | 318.6, 364.2, 16.2 |
| fs_hot | 122.1, 141.5, 10.4 | 336.9, 360.1, 9.9 |

![Butterfly curves of the worst samples](img/butterfly.png)

The data retention voltage is taken from hold butterflies of the same extracted cell (wordline off, bitlines at the rail) over the same 50 samples, with the rail stepped down from 0.855 V in 10 mV steps until the hold SNM reaches zero (`drv` bench with `measure/drv.py`). It is the lowest rail at which the worst sample still holds. fs_hot binds at 165 mV (sample 14), far below the 0.855 V low-mode rail. At 0.855 V the worst hold SNM is 303.1 mV (ff_hot, sample 14).

| Corner | Retention voltage, worst and mean (mV) | Hold SNM at 0.855 V, worst (mV) |
|---|---|---|
| tt | 105, 83 | 347.1 |
| ss_cold | 95, 73 | 374.8 |
| ff_hot | 115, 95 | 303.1 |
| sf_cold | 155, 123 | 356.0 |
| fs_hot | 165, 134 | 305.8 |

## Area and layout

The bitcell is 2.74 by 2.38 um (6.52 um2), with BL and BLB on Metal2, the wordline on Metal3 and both rails on Metal1 shared with the mirrored rows. The column-pair slice is 5.48 by 54.66 um, two cell pitches wide, and holds the precharge of both columns, their far-row cells, the mux, the write stacks of both legs and the output buffer. Both pass the kit's DRC and match their schematics in netgen (`signoff run signoff/colslice.toml`). In a row of three slices extracted flat, each bitline of the middle slice sees 16.69 to 16.79 fF, and the four agree within 0.62%. The rest of the array, the decoder and the latches are not drawn yet.

![Column-pair slice](img/colslice.png)

## Kit rules

The project measures two of the kit's rules on the drawn cells with its own script, `measure/kit_rules.py`, which `make test` runs on the built bitcell and slice.

| Rule | Limit | Bitcell | Slice |
|---|---|---|---|
| LU.b, farthest N+ outside a well from a substrate tie | at most 20 um | 1.079 um | 14.225 um |
| Metal1 space beside a line wider than 0.3 um, run above 1 um | at least 0.22 um | no such line | 0.300 um |
| Metal2 to Metal5 space beside a line wider than 0.39 um, run above 1 um | at least 0.24 um | no such line | no such line |
| space where width and run pass 10 um | at least 0.6 um | no such line | no such line |
| TopMetal2 space beside a line wider than 5 um, run above 50 um | at least 5 um | no such line | no such line |

## Sequencer

The sequencer goes through the kit's stock OpenROAD flow on sg13g2_stdcell at 400 MHz, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, a 5% timing derate and its outputs loaded with the pin capacitances above (`flow` bench, routed). It comes to 77 cells and 1246.5 um2 of cell area, fill excluded, on a 140 by 140 um die.

| Figure | Slow | Fast |
|---|---|---|
| setup slack | 0.634 ns | 1.500 ns |
| hold slack | 0.479 ns | 0.197 ns |
| PRE falling against WLE rising, late against early arrival | 0.135 ns | 0.054 ns |

Routing leaves no DRC violation and no open net. The `logic` bench runs the sequencer with the timed model at the delays of each corner, through back-to-back accesses in both modes, mode changes with and without gaps, the cutover order of the macro bench, a checkerboard and 200 random accesses, and finds no failure. Its reset test finds no unknown output.

## Not in the design

The macro has no feedback amplifier and no self-biased block, so it has no stability or start-up figure. Nothing is trimmed.
