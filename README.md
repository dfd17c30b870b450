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

RESULTS_TABLE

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

CPU_TABLE
