# Data changed on the edge that ends PRE slips through the input latch

The input latches close through their own local inverter as PRE falls, and WLE rises on the same clock edge. We ran the column_fast circuit with the data for the first write changed on that edge instead of one tick later. At tt, ss_cold and ff_hot the new data passed the latch and the write of a 0 never pulled BL0 below 10% of the rail, so the wrong data was written.

The fix is a hold time, not a faster latch: A and D must be held from the edge that takes the request until one tick after PRE falls. The README's port table states it, and the clients of the column and macro benches change A and D exactly one tick after PRE falls, in both modes.

Runs: a copy of `bench/column.inc` with the data edge moved to PRE falling, run with `signoff sim` at tt, ss_cold and ff_hot (schematic). The copy is not kept, because it is a misuse of the macro rather than a design.
