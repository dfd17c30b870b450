# Cutover-Bank

Cutover-Bank is a 32-word by 4-bit SRAM macro on IHP SG13G2 (sg13_lv devices, logic rules). It holds the sequencer tables of a power-management chip and keeps them while the chip lowers its core rail. The speed pin selects fast mode (100 MHz from a 1.08 to 1.32 V core rail) or low mode (25 MHz from 0.855 to 0.945 V), where a second precharge leg and a second write leg are switched in. A small SystemVerilog sequencer on the always-on rail turns a 400 MHz clock and a request into the precharge, wordline and latch phases.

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

All figures are from the schematic with estimated wire loads (the kit's `cparasitic`); nothing is drawn or extracted yet. Each comes from `signoff run signoff/cutover_bank.toml`, which runs the named bench at every corner and, for the SNM rows, over 50 fixed-seed mismatch samples.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| function_typical, function (words read back wrong in the cutover sequence) | 0 | 0 | every corner | met |
| read_access_fast | at most 5 ns | 1.918 ns | ss_cold | met |
| read_access_low | at most 15 ns | 5.112 ns | ss_cold | met |
| restore_ratio_fast | below 1.0 | 0.628 | fs_hot | met |
| restore_ratio_low | below 1.0 | 0.327 | fs_hot | met |
| write_ratio_fast | below 1.0 | 0.890 | ff_hot | met |
| write_ratio_low | below 1.0 | 0.459 | ff_hot | met |
| read_snm (worst of 50 samples) | at least 60 mV | 117.7 mV | fs_hot | met |
| write_snm (worst of 50 samples) | at least 200 mV | 314.2 mV | sf_cold | met |
| power_fast | at most 150 uW | 143.3 uW | tt | met |
| standby_leakage (stretch) | at most 500 nA | 569.6 nA | ff_hot | missed |
| model, logic and flow rows | | | | not built, pending |

The column benches also print the figures behind the ratios. The decoder path runs from the latch output to the wordline at 50%, restore from the PRE pin to 90% of the rail, write from the WLE pin to 10% of the rail at the far-row cell, and the precharge margin from both precharge gates at 90% of the rail to the first wordline at 10%.

| Corner | Mode | Decoder (ns) | Restore (ns) | Write (ns) | Precharge margin (ns) |
|---|---|---|---|---|---|
| tt | fast | 0.347 | 0.213 | 0.259 | 0.083 |
| ss_cold | fast | 0.551 | 0.321 | 0.379 | 0.156 |
| ff_hot | fast | 0.248 | 0.154 | 0.221 | 0.052 |
| sf_cold | fast | 0.437 | 0.248 | 0.334 | 0.121 |
| fs_hot | fast | 0.433 | 0.272 | 0.320 | 0.108 |
| tt | low | 0.707 | 0.204 | 0.297 | 0.160 |
| ss_cold | low | 1.259 | 0.336 | 0.488 | 0.358 |
| ff_hot | low | 0.459 | 0.136 | 0.211 | 0.082 |
| sf_cold | low | 0.901 | 0.243 | 0.387 | 0.233 |
| fs_hot | low | 0.779 | 0.255 | 0.339 | 0.169 |

Read access is taken from the WLE pin to Q at 90% of the rail, worst over every bit that reads a 1, in the macro bench. The macro bench takes its 400 MHz clock from a slow-edged source through a bridge and runs the sequencer and the client in Icarus through `d_cosim`.

## Running it

The main job, the macro bench at the typical corner:

    make macro

The tests (unit tests, the sequencer bench and `signoff run` on every configuration in `signoff/`), as CI runs them:

    make check

`make` netlists the xschem leaf cells into `build/netlist/` and compiles the bench client for ngspice's `d_cosim`. The tools come with the machine: ngspice 45, xschem, Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`.

## Sign-off

The project needs the `signoff` command (`signoff help`). It runs the benches and holds every figure to the locked limits in `signoff/cutover_bank.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints before each run.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | core rail | 1.08 to 1.32 V in fast mode, 0.855 to 0.945 V in low mode |
| VSS | ground | | substrate and NMOS bulk |
| A[4:0] | input | core | A[0] selects the column of a pair, A[4:1] the row |
| D[3:0] | input | core | write data |
| Q[3:0] | output | core | read data, valid from read access until the next PRE |
| PRE | input | always-on | precharge phase, high while idle |
| WLE | input | always-on | wordline phase |
| WE | input | always-on | write, stable over the access |
| FAST | input | always-on | 1 fast, 0 low (second legs on), changed only while idle |

A and D must be valid from the clock edge that takes the request until one tick (2.5 ns) after PRE falls. The input latches are open while PRE is high and close through a local inverter as PRE falls, on the same edge that raises WLE, so a change on that edge would race the latch. The bench client changes them exactly one tick after PRE falls in both modes.

## Sequencer

`rtl/cb_seq.sv` registers req and we in IDLE and on the last LAT tick, so accesses run back to back. The speed pin is registered only on leaving IDLE.

| Phase | Fast ticks | Low ticks | What happens |
|---|---|---|---|
| IDLE | | | PRE high, bitlines held at VDD |
| PRE | 1 (2.5 ns) | 4 (10 ns) | bitlines restored, A and D pass the input latches |
| WL | 2 (5 ns) | 8 (20 ns) | one wordline high, the cells or the write stacks drive the bitlines |
| LAT | 1 (2.5 ns) | 4 (10 ns) | wordline and precharge off, the client samples Q |

## Files

| Path | What it holds |
|---|---|
| `cells/` | xschem leaf cells, with the reason for each size beside the device |
| `spice/` | decoder, column slice and macro; `gen_macro.py` types out the macro and its cell states |
| `rtl/` | the sequencer |
| `bench/` | ngspice decks, the shared column bench and the `d_cosim` client |
| `measure/snm.py` | butterfly-curve SNM, run after each snm sample |
| `tests/` | unit tests, the sequencer bench and their cases |
| `doc/` | the design review table and notes on the design failures met |

## CPU time

Seconds of one core for each bench at each corner, measured with `/usr/bin/time` around `signoff sim signoff/cutover_bank.toml BENCH --corner CORNER`, one corner after another, on the design just before the write-enable gates were widened (see doc/notes). Every ngspice run uses one thread. The snm figure covers its 50 samples, and power and leakage run only at the corner of their row. The whole `signoff run` took 5 min 10 s of wall time on 8 cores.

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| macro | 277 | 270 | 263 | 259 | 261 |
| column_fast | 20 | 21 | 18 | 18 | 17 |
| column_low | 23 | 25 | 20 | 20 | 23 |
| snm | 34 | 36 | 35 | 34 | 32 |
| power | 70 |  |  |  |  |
| leakage |  |  | 11 |  |  |
