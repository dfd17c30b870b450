# Cutover-Bank

Cutover-Bank is a 32-word by 4-bit SRAM macro on IHP SG13G2 (sg13_lv devices, logic rules). It holds the sequencer tables of a power-management chip and keeps them while the chip lowers its core rail. The speed pin selects fast mode (100 MHz from a 1.08 to 1.32 V core rail) or low mode (25 MHz from 0.855 to 0.945 V), where a second precharge leg and a second write leg are switched in. A small SystemVerilog sequencer on the always-on rail turns a 400 MHz clock and a request into the precharge, wordline and latch phases. The bitcell and the column-pair slice are drawn in Magic, and every bench simulates them extracted. A timed SystemVerilog model takes its delays at each corner from block runs, and the sequencer goes through the kit's stock OpenROAD flow. The datasheet is `doc/datasheet.md`.

```
      A[4:0], D[3:0]  (input latches, open while PRE is high)
           A[4:1]          PRE  FAST
             |               |    |
        +----v-----+   +-----v----v----------------------+
 WLE -->| decoder  |   | precharge x8 (two legs each)    |
        | 2x 2:4   |   +---------------------------------+
        | predec,  |-->| 16 x 8 array of cb_bitcell      |
        | 16 NAND3 |WL | (BL, BLB per column)            |
        | + driver |   +---------------------------------+
        +----------+   | 2:1 TG column mux x4   <-- A[0] |
                       +---------------------------------+
     WE, WLE, FAST --->| write stacks x4 (two legs)      |<-- D[3:0]
                       +---------------------------------+
                       | inverter output buffer x4       |--> Q[3:0]
                       +---------------------------------+
```

## Results

Each figure comes from `signoff run signoff/cutover_bank.toml`, which runs the named bench at every corner and, for the SNM rows, over 50 fixed-seed mismatch samples. The bitcell (all 128 cells) and the column-pair slice with all its blocks are simulated from their extracted layouts, with capacitance only. The decoder, the input latches and the bench drivers are still schematic, with the kit's `cparasitic` for the wires that are not drawn (wordline strap, address lines, the six columns that the column benches leave out).

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| function_typical, function (words read back wrong in the cutover sequence) | 0 | 0 | every corner | met, extracted |
| read_access_fast | at most 5 ns | 1.992 ns | ss_cold | met, extracted |
| read_access_low | at most 15 ns | 5.129 ns | ss_cold | met, extracted |
| restore_ratio_fast | below 1.0 | 0.666 | ff_hot | met, extracted |
| restore_ratio_low | below 1.0 | 0.506 | ff_hot | met, extracted |
| write_ratio_fast | below 1.0 | 0.787 | ff_hot | met, extracted |
| write_ratio_low | below 1.0 | 0.615 | ff_hot | met, extracted |
| read_snm (worst of 50 samples) | at least 60 mV | 122.1 mV | fs_hot | met, extracted cell |
| write_snm (worst of 50 samples) | at least 200 mV | 318.6 mV | sf_cold | met, extracted cell |
| power_fast (core rail) | at most 150 uW | 142.7 uW | tt | met, extracted |
| standby_leakage (stretch) | at most 500 nA | 662.5 nA | ff_hot | missed, extracted |
| precharge_margin_fast, precharge_margin_low | at least 0 ns | 0.074, 0.082 ns | ff_hot | met, extracted |
| precharge_margin_fast_skew, precharge_margin_low_skew (PRE 0.25 ns late and early, always-on rail 1.32 and 1.08 V) | at least 0 ns | 0.063, 0.084 ns | ff_hot | met, extracted |
| write_ratio_fast_skew (same cases) | below 1.0 | 0.933 | ff_hot | met, extracted |
| halfselect_fast, halfselect_low (neighbour cell lost) | 0 | 0 | every corner | met, extracted |
| write_ratio_fast_aon_low (always-on rail 1.08 V, core 1.32 V, PRE and WLE driven through the benches' inverter and cb_wldrv) | below 1.0 | 0.936 | ff_hot | met, extracted |
| restore_ratio_fast_aon_low (same rails, PRE and WLE driven through the benches' inverter and cb_wldrv) | below 1.0 | 0.744 | ff_hot | met, extracted |
| pin_charge (PRE, WLE, WE, A and D) | at most 36.21 uW | 32.05 uW | tt | met, extracted |
| idle_fast_aon (fast-mode idle current, always-on rail 1.08 and 1.32 V) | at most 1.82 uA | 1.811 uA | ff_hot | met, extracted |
| data_retention (stretch, worst of 50 samples) | at most 855 mV | 165 mV | fs_hot | met, extracted cell |
| model_agreement_fast, model_agreement_low (model read access against an end-to-end transistor read) | at most 10% | 0.67%, 1.14% | ff_hot, sf_cold | met, model against extracted |
| model_checkerboard (32-word checkerboard and inverse on the model, both modes) | 0 | 0 | every corner | met, model |
| logic_bench, logic_reset (failures, unknown outputs after reset) | 0 | 0, 0 | Icarus | met |
| flow_setup_slow, flow_setup_fast (sequencer, 400 MHz, 5% derate) | at least 0 ns | 0.634, 1.500 ns | flow's slow, fast | met, routed |
| flow_hold_slow, flow_hold_fast | at least 0 ns | 0.479, 0.197 ns | flow's slow, fast | met, routed |
| flow_violations (routing DRC and open nets) | 0 | 0 | | met, routed |
| pre_wle_skew (PRE falling against WLE rising at the sequencer's pins) | at most 0.25 ns | 0.135 ns | flow's slow | met, routed |

Every delay, ratio and margin in this README from the column, macro and model benches, and the model's delays and agreement, are taken with PRE and WLE each driven through an inverter and then one cb_wldrv wordline driver for each column-pair slice (one on the column and model benches, four in parallel on the macro bench). The routed sequencer drives PRE, WLE and WE through single sg13g2_buf_1 cells, whose slower edges make every delay from these pins longer. In a run outside CI with those cells on the phase pins (macro with the bitcell and the slice extracted), the write ratio over the select path (latch output to wordline) is above 1.0 at ss_cold, and at ff_hot and tt with the always-on rail at 1.08 V, and the model's read access falls further short of the transistors.

The rows from precharge_margin to data_retention and pre_wle_skew are the project's own. The SNM bench runs the extracted cell, whose devices have the schematic's sizes. Run on the schematic cell (`signoff sim signoff/cutover_bank.toml snm --corner fs_hot --schematic`), the worst read SNM is 117.7 mV at sample 44, against 122.1 mV at sample 14 on the extracted cell: the fixed-seed draws fall on the devices in another order in the extracted netlist. The slice also has a configuration of its own, `signoff/colslice.toml`, described under Layout.

The column benches also print the figures behind the ratios. The decoder path runs from the latch output to a wordline rising through 50%, worst over both predecoders and both address edges (a wordline switching off is printed apart as the deselect path). Restore runs from the PRE pin to 90% of the rail, write from the WLE pin to 10% of the rail at the far-row cell, and the precharge margin from both precharge gates at 90% of the rail to the first wordline at 10%, both searched from the earlier of the PRE and WLE pin edges. Read is the WLE pin to Q at 90%. The benches' `skew` parameter moves every edge of PRE against WLE at the sources, late when positive.

| Corner | Mode | Decoder (ns) | Deselect (ns) | Restore (ns) | Write (ns) | Precharge margin (ns) | Read (ns) |
|---|---|---|---|---|---|---|---|
| tt | fast | 0.300 | 0.348 | 0.192 | 0.212 | 0.113 | 1.137 |
| ss_cold | fast | 0.485 | 0.551 | 0.272 | 0.323 | 0.203 | 1.995 |
| ff_hot | fast | 0.212 | 0.249 | 0.141 | 0.167 | 0.074 | 0.799 |
| sf_cold | fast | 0.382 | 0.437 | 0.211 | 0.276 | 0.160 | 1.596 |
| fs_hot | fast | 0.382 | 0.434 | 0.251 | 0.262 | 0.145 | 1.396 |
| tt | low | 0.641 | 0.708 | 0.292 | 0.356 | 0.143 | 2.507 |
| ss_cold | low | 1.154 | 1.259 | 0.489 | 0.585 | 0.299 | 5.145 |
| ff_hot | low | 0.409 | 0.460 | 0.207 | 0.252 | 0.082 | 1.494 |
| sf_cold | low | 0.823 | 0.901 | 0.346 | 0.471 | 0.212 | 3.737 |
| fs_hot | low | 0.706 | 0.780 | 0.340 | 0.395 | 0.156 | 2.547 |

With the always-on rail at 1.08 V under the 1.32 V core of ff_hot, the fast write takes 0.199 ns and the restore 0.158 ns against the 0.213 ns decoder path. With PRE 0.25 ns late the fast precharge margin at ff_hot is 0.063 ns and the write ratio 0.789, and with PRE 0.25 ns early 0.077 ns and 0.783.

Read access in the macro bench is taken from the WLE pin to Q at 90% of the rail, worst over every bit that reads a 1. The macro bench takes its 400 MHz clock from a slow-edged source through a bridge and runs the sequencer and the client in Icarus through `d_cosim`. The runs at the crossings of the specification's ranges are recorded in `doc/crossings.md`.

## Layout

Both cells are drawn by short Magic scripts in `layout/`, which `make layout` runs into `build/layout/`. The kit's KLayout deck finds no DRC error in any of them, and each matches its schematic in netgen (`signoff run signoff/colslice.toml`).

![Column-pair slice, precharge on the left and output buffer on the right](doc/img/colslice.png)

The pictures are drawn from the built GDS by `klayout -zz -r layout/render.py -rd gds=build/layout/cb_colslice.gds -rd png=doc/img/colslice.png -rd width=1000 -rd turn=1` (and the same for the bitcell at a width of 300), showing wells, diffusion, poly, contacts, Metal1 to Metal4 and the vias.

The bitcell is 2.74 by 2.38 um (6.52 um2) under logic rules, with BL and BLB on Metal2, the wordline on Metal3 and both rails on Metal1 shared with the mirrored rows. Its n-well and substrate taps lie inside the cell. Sign-off reports 8.86 um2, because it measures the drawn extent, which includes the half rails and the n-well overhang that merge with the neighbours.

![Bitcell](doc/img/bitcell.png)

The slice is 5.48 um wide, exactly two cell pitches, and 54.66 um tall. It is a stack of blocks, each drawn by its own script and matched against its own schematic, and column 1 is the mirror image of column 0.

| Block, from the array edge | Height (um) | Drawn area (um2) |
|---|---|---|
| precharge, both legs and their gate logic, twice (mirrored) | 16.99 | 55.8 each |
| far-row bitcell, twice (mirrored) | 2.38 | 8.9 each |
| 2:1 mux with its select inverter | 9.12 | 55.9 |
| write stacks of both legs, EN and EN2 | 20.95 | 121.3 |
| output buffer | 5.22 | 32.7 |

Supplies run on four Metal4 straps over the full height. FAST reaches the precharge from the write block on two more, and WLE on one on the centre line. PRE, FAST, A0, WE and WLE run across the slice on Metal3, so that slices abut into the row. `signoff/colslice.toml` (kind analog) runs DRC, LVS and extraction on every block and the slice, the `slice` bench (the extracted slice with 15 extracted cells on each column writes both values into both columns and reads them back; 0 errors at every corner) and the `bitline_load` bench.

The bitlines carry the same load. In a row of three slices extracted flat (`layout/cb_colslice_row.tcl`), each bitline of the middle slice sees 16.69 to 16.79 fF with the mux on the other column, and the four agree within 0.62%. The slice alone gives 12.74 fF on BL and 15.50 fF on BLB, because BLB0 and BLB1 face each other 0.34 um apart while each BL faces the next slice's BL, which is absent there.

Two of the kit's rules are also measured by a script of our own, `measure/kit_rules.py`, which `make test` runs on the built bitcell and slice. The farthest N+ area outside a well lies 1.079 um from a substrate tie in the bitcell and 14.225 um in the slice (LU.b, at most 20 um). The only line wide enough for the wide-line space rules is on Metal1 in the slice, with 0.260 um beside it (at least 0.22 um). The script's tests run it on small layouts written by `tests/cases/kit_rules/gen_cases.py`, with each rule just met and just missed.

## Running it

The main job, the macro bench at the typical corner:

    make macro

The tests (unit tests, the sequencer bench, the kit-rule measurement on the drawn cells and `signoff run` on every configuration in `signoff/`):

    make check

CI runs both, in this order, on a clean checkout.

`make` netlists the xschem leaf cells into `build/netlist/`, draws the layouts into `build/layout/` and compiles the bench client for ngspice's `d_cosim`. `make crossings` runs the block benches at the crossings of the specification's ranges, outside CI. `make model-params` refreshes the model's parameter files in `model/params/` from the `model` bench at every corner, `make flow` runs the sequencer through the stock flow into `build/flow/`, and `make kit-rules` measures the two kit rules on the built cells. The plots of the datasheet are drawn by `doc/plots.py` from the out folder of a `signoff run signoff/cutover_bank.toml` (`build/venv/bin/python doc/plots.py build/signoff/cutover_bank doc/img`, with matplotlib installed in that environment). The tools come with the machine: ngspice 45, xschem, Magic, netgen, KLayout and its Python module (`$PYTHON_EXE`), Icarus Verilog, Yosys, OpenROAD with the flow scripts in `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Sign-off

The project needs the `signoff` command (`signoff help`). It runs the benches and holds every figure to the locked limits in `signoff/cutover_bank.limits.toml` and to the rows of the project's own in each configuration. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints before each run. Both configurations give `SIGNOFF PASS`. The pending list holds the stretch row standby_leakage, which gates nothing and is printed as missed (its split and the three attempts made on it are in `doc/notes/standby-leakage.md`). It also holds the parts not drawn yet (the decoder column with the latches, the array and the top cell `cb_macro` with its LEF abstract) and the two design-review cases that wait for them, R22 and R23.

| Configuration | Kind | What it holds |
|---|---|---|
| `signoff/cutover_bank.toml` | models | every locked row and the rows of the project's own, on the whole circuit with the drawn cells extracted |
| `signoff/colslice.toml` | analog | DRC, LVS and extraction of the bitcell, the slice and its blocks, the slice bench and the bitline loads |

Five planted faults are patches in `tests/faults/` that the sign-off applies to a copy. The figures below are from the fault checks of `signoff run`. In `precharge_width.patch` the four bitline devices of the precharge are 0.6 um instead of 2.5 and 2 um in the schematic and the layout alike, so LVS still matches, and `restore_ratio_fast` catches it at every corner (1.49 to 1.91, extracted). In `precharge_wle_removed.patch` the WLE inverter of the precharge takes its gate from VSS, in the schematic and the layout alike, so the precharge turns off on PRE alone again, and `write_ratio_fast_skew` catches it at all four of its cases (2.72 to 4.84, extracted). In `fast_strap_short.patch` the FAST strap of the slice stops short of the precharge, and LVS catches the split net. In `predecode_wire_units.patch` the wire estimate of every predecode line is entered as 6 pF instead of 6 fF. Reads with a settled address are as fast as before, but the address takes 15.9 ns to reach a wordline at tt in fast mode (the `model` bench's setup time, against 0.42 ns), longer than the precharge phase, and the checkerboard on the model loses all 128 words it reads at every corner (`model_checkerboard`). In `low_wordline_short.patch` the low-mode wordline phase of `cb_seq` is 7 ticks instead of 8, and the `logic` bench counts 1195 failures in the phase lengths and spacing, 239 with each corner's delays.

## Ports

| Port | Direction | Level | Capacitance | Function |
|---|---|---|---|---|
| VDD | supply | core rail | | 1.08 to 1.32 V in fast mode, 0.855 to 0.945 V in low mode |
| VSS | ground | | | substrate and NMOS bulk |
| A[4:0] | input | core | 4.3 fF each | A[0] selects the column of a pair, A[4:1] the row |
| D[3:0] | input | core | 4.8 fF each | write data |
| Q[3:0] | output | core | | read data, valid from read access until the next PRE. The read access and the model's agreement hold for 10 fF on each Q. With a further gate input on each Q, the model's fast read access at fs_hot is more than 10% short of the transistors when the phase pins are driven by the routed sequencer's cells (run outside CI, model against the extracted macro) |
| PRE | input | always-on | 78 fF | precharge phase, high while idle |
| WLE | input | always-on | 80 fF | wordline phase |
| WE | input | always-on | 99 fF | write, stable over the access |
| FAST | input | always-on | 118 fF | 1 fast, 0 low (second legs on), changed only while idle |

The capacitances are charge over swing from the power bench at tt, on the extracted slice and cells (`signoff run signoff/cutover_bank.toml`, bench `power`). Most of FAST's is the wiring of its Metal4 straps beside the supply straps; FAST is static over an access. The always-on rail (1.08 to 1.32 V) may sit up to 0.24 V below a fast-mode core. The first gates on PRE and FAST, which hold a high input while idle, either have an NMOS that outweighs their PMOS or a minimum PMOS 0.5 um long, so a high input that leaves the PMOS barely off still switches them and draws little. The WLE inputs of the decoder (an ordinary inverter) and of the precharge and write blocks (NMOS-heavy gates) see the same while WLE is high, during an access only. The rows `write_ratio_fast_aon_low` and `restore_ratio_fast_aon_low` hold the timing of that case and `idle_fast_aon` the idle current, 1.811 uA at ff_hot with the always-on rail at 1.08 V and 0.870 uA at 1.32 V (`idle_fast` bench, extracted).

PRE and WLE switch on the same clock edge, and either may reach the pins up to 0.25 ns before the other. Each precharge column turns off on whichever comes first: its first-leg gate is NAND(PRE, wleb), where wleb is WLE through a local NMOS-heavy inverter, and its second leg follows in low mode. The routed sequencer keeps the two within 0.135 ns, late arrival against early over both of its corners (`flow` bench, routed).

The macro draws 142.7 uW from the core rail at tt in fast mode, with reads and writes alternating at 100 MHz. The charge of its own input gates is drawn through the pins by whatever drives them, as in Liberty, and the power bench measures it apart with the last driver stages on rails of their own, against an unloaded copy of the drivers in the same deck. It comes to 29.8 uW through PRE, WLE and WE from the always-on rail and 2.2 uW through A and D (`pin_charge_uw` = 32.05 uW).

A and D must be valid from the clock edge that takes the request until one tick (2.5 ns) after PRE falls. The input latches are open while PRE is high and close through a local inverter as PRE falls, on the same edge that raises WLE, so a change on that edge would race the latch. The bench client changes them exactly one tick after PRE falls in both modes.

## Sequencer

`rtl/cb_seq.sv` registers req and we in IDLE and on the last LAT tick, so accesses run back to back. The speed pin is registered only on leaving IDLE.

| Phase | Fast ticks | Low ticks | What happens |
|---|---|---|---|
| IDLE | | | PRE high, bitlines held at VDD |
| PRE | 1 (2.5 ns) | 4 (10 ns) | bitlines restored, A and D pass the input latches |
| WL | 2 (5 ns) | 8 (20 ns) | one wordline high, the cells or the write stacks drive the bitlines |
| LAT | 1 (2.5 ns) | 4 (10 ns) | wordline and precharge off, the client samples Q |

The `flow` bench (`flow/run_flow.sh`) takes the sequencer through the kit's stock OpenROAD flow on sg13g2_stdcell at 400 MHz, with the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, a 5% timing derate, and its outputs loaded with the pin capacitances above (10 fF on lat and busy, which go to the client). The routed block has 77 standard cells and 1246.5 um2 of cell area, fill cells excluded, on a 140 by 140 um die, and the flow takes about 50 s on two cores. The flow's outputs stay in the run folder, and only the script, its configuration and its constraints are committed.

## Timed model

`model/cb_macro_model.sv` has the macro's ports and reads the delays of one corner from a parameter file: the wordline rising and falling after WLE, the bitline discharge from the wordline to the output buffer's trip point, the buffer from its trip to Q at 90%, the write of the far cell, the restore and the address setup. Read access is the sum of the first three. Q, or the written word, goes unknown when a phase is too short for those delays, when A or D move within their setup or hold time, when PRE falls more than 0.25 ns after WLE rises, or when FAST or WE change while PRE is low.

The `model` bench (`bench/model/model.py`) makes the parameter file at each corner from ngspice runs of the blocks, with the bitcell, slice and buffer extracted: the decoder with its wordline loads, the slice with 15 cells per column for the bitline, write and restore, and the buffer alone, driven by the data-line edge of the slice run replayed point by point. It then runs a checkerboard and its inverse through the sequencer on the model in Icarus, in both modes. The reference is one end-to-end read from the WLE pin to Q at the far row on the column benches' circuit (`bench/column_circuit.inc`), run apart from the block runs. With PRE and WLE driven through the benches' inverter and cb_wldrv, the model's read access lies within 1.14% of it at every corner and in both modes.

The `logic` bench (`bench/logic/`) runs the sequencer with the model at the delays of each corner in `model/params/`. It checks every tick of the phase outputs, the phase lengths and spacing of back-to-back accesses in both modes, mode changes through IDLE, the cutover order of the macro bench with the data read back, a checkerboard and 200 random accesses, and its reset test counts any unknown output. The committed parameter files must match the model bench's fresh ones, so `make model-params` is run after any change to the circuit.

## Files

| Path | What it holds |
|---|---|
| `cells/` | xschem leaf cells, with the reason for each size beside the device |
| `spice/` | decoder, column slice and macro; `gen_macro.py` types out the macro and its cell states |
| `layout/` | Magic scripts for the bitcell, the slice and its blocks, the row of three slices, and `render.py`, which draws the PNGs in `doc/img/` from the built GDS |
| `rtl/` | the sequencer |
| `model/` | the timed model and its parameter files of each corner |
| `flow/` | the sequencer's stock OpenROAD flow: configuration, constraints, run script and read-out of the figures |
| `bench/` | ngspice decks, the shared column circuit and bench, the `d_cosim` client, the `model` bench (`bench/model/`) and the `logic` bench (`bench/logic/`) |
| `measure/snm.py` | butterfly-curve SNM, run after each snm sample |
| `measure/drv.py` | data retention voltage from the hold butterflies of each drv sample |
| `measure/kit_rules.py` | the LU.b tie distance and the wide-line spaces on a layout, in KLayout's Python |
| `tests/` | unit tests, the sequencer bench, their cases and the planted faults |
| `signoff/` | the two configurations, the locked limits, the list of open items and, in `crossings/`, the corners of the crossing runs |
| `doc/` | the datasheet and its plotting script, the design review table, the crossing runs and notes on the design failures met |

## CPU time

CPU time is given as a multiple of column_fast at the same corner, because machines differ. The table comes from one batch that ran every ngspice deck of a `signoff run signoff/cutover_bank.toml` with `/usr/bin/time`, four at a time on 8 cores, with the bitcell and the slice extracted, on the slice before its precharge was also turned off by WLE; that batch was not repeated. Every ngspice run uses one thread. The snm figure covers its 50 samples, and power and leakage run only at the corner of their row. Column_fast itself took 22 to 26 s of one core there.

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| column_fast | 1 | 1 | 1 | 1 | 1 |
| column_low | 1.16 | 1.13 | 1.12 | 1.02 | 1.07 |
| macro | 11.8 | 11.9 | 11.9 | 10.8 | 11.6 |
| snm | 0.81 | 0.77 | 0.85 | 0.69 | 0.71 |
| power | 4.39 | | | | |
| leakage | | | 0.68 | | |
| model | | 7.0 | | | |
| drv | 3.4 | | | | |
| idle_fast | | | 0.68 | | |

The drv and idle_fast figures were measured on the present slice with `/usr/bin/time` on `signoff sim`, while other runs shared the machine: drv took 103 s of one core for its 50 samples at tt and idle_fast 18 s a run at ff_hot, against 30 s and 27 s for a column_fast run at the same corners. The model figure covers its twelve ngspice runs and the Icarus run, and was measured apart from the batch, with `/usr/bin/time` on `signoff sim` of both benches at ss_cold run side by side (model 154 s, column_fast 22 s a run). The logic bench takes about 2 s of one core for all five corners, and the flow about 50 s of wall time on two cores. The macro bench stays within 13 times column_fast because it integrates with the trapezoidal method, which took 14% off; with gear it ran at 14 to 17 times in the same kind of batch. `signoff run signoff/cutover_bank.toml` took 15.8 min of wall time on 8 cores with its four fault checks, and `signoff/colslice.toml` about 30 s.
