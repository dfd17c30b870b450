# Fast-mode idle current with a low always-on rail

In fast mode the core can be at 1.32 V while the always-on rail that drives PRE and FAST is at 1.08 V. A high PRE or FAST then leaves the PMOS of its first gate 0.24 V below its source, which is not off. The crossing runs recorded 25.4 uA idle at ff_hot in that case, against 0.96 uA with both rails at 1.32 V.

Most of it went through the 4 um PRE PMOS of the eight precharge columns. With that device reduced, a split of the idle deck with each device on its own zero-volt source still found 5.6 uA: 3.3 uA in the PRE inverters of the nine input latches (0.6 um PMOS, an ordinary inverter), 0.7 uA in the FAST inverters of the write blocks and 0.6 uA in the precharge's PRE and FAST devices.

- The precharge no longer needs a strong PRE device, because WLE turns it off. Its PRE pull-up is 0.15 by 0.5 um and only holds the gate through the latch phase.
- The latch's PRE inverter has a 0.15 by 0.5 um PMOS against a 0.3 um NMOS. It only has to close the latch before A and D may change, one tick after PRE falls, and the macro bench, whose client changes them exactly then, reads every word back at every corner.
- The FAST inverters have 0.5 um long PMOS. FAST only moves in idle.

The `idle_fast` bench now prints the figure: 1.811 uA with the always-on rail at 1.08 V and 0.870 uA at 1.32 V (ff_hot, extracted). The row idle_fast_aon holds it at 1.82 uA.

The decoder's WLE inverter and the WLE inverters of the precharge are ordinary or NMOS-heavy inverters whose PMOS is also left 0.24 V below its source, but only while WLE is high, so they add current during an access, not in idle.
