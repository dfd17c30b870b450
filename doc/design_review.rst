Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. The table keeps each failing case they showed,
the fix taken into the design and the test or run that covers it in this
project. Cases marked pending are covered by a part that is not built yet and
stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Write polarity unstated. With the DL stack on D, a written 1 would read back as 0 through Q = not DLB.
     - serious
     - The DLB stack is gated by D and the DL stack by D_b, so writing a 1 pulls DLB low.
     - ``macro`` bench, complementary words read back (rows function_typical and function)
   * - R2
     - Requests registered only in IDLE gave 5-tick and 17-tick accesses.
     - serious
     - cb_seq also registers req and we on the last LAT tick and goes from LAT straight to PRE while req is high and the mode is unchanged.
     - ``tests/logic/cb_seq_tb.sv`` and the ``logic`` bench around the timed model (row logic_bench): 4 accesses in 16 ticks (fast) and 64 ticks (low); the ``macro`` bench runs back to back
   * - R3
     - An address bit moving during a write wordline switches the wordline and writes an unaddressed word.
     - serious
     - cb_inlatch holds A and D from PRE falling to the next PRE.
     - ``macro`` bench: the client moves A and D one tick after PRE falls, in the middle of every fast-mode wordline, and every word reads back
   * - R4
     - A write stack sized for a 10 fF data line misses the write ratio.
     - serious
     - Stack devices of 4 um behind a 3 um mux NMOS, and an EN driver widened for ff_hot, where the fast-mode ratio binds in this design.
     - ``column_fast`` and ``column_low`` at every corner (rows write_ratio_fast, write_ratio_low)
   * - R5
     - Power with the sized column lies close to the limit when the stack gates toggle on reads.
     - serious
     - EN is WLE and WE, formed in cb_write, so the stack gates stay still on reads.
     - ``power`` bench (row power_fast)
   * - R6
     - Fixed restore and write targets ignore that the decoder is 1.9 times slower at 0.855 V.
     - serious
     - Both ratios are taken against the decoder path measured in the same bench and mode.
     - ``column_low`` at every corner (rows restore_ratio_low, write_ratio_low)
   * - R7
     - Macro-sized runs overfill the CI time.
     - serious
     - Seven macro-sized runs, ramps of 50 ns, faults aimed at the column benches.
     - CPU-time table in the README and the CI run time
   * - R8
     - The model's agreement could be taken against the same runs that feed it.
     - minor
     - The reference is one end-to-end transistor read on the column benches' circuit (``bench/column_circuit.inc``), WLE pin to Q at the far row, run apart from the decoder, column and buffer runs that write the model's parameter file.
     - ``model`` bench at every corner (rows model_agreement_fast and model_agreement_low)
   * - R9
     - The return from vlow to vdd was never run.
     - minor
     - The macro bench ramps back to vdd and reads in fast mode.
     - ``macro`` bench, last group of reads
   * - R10
     - Restore is tightest at fs_hot.
     - minor
     - Restore budgeted at fs_hot.
     - ``column_fast`` and ``column_low`` at fs_hot
   * - R11
     - Read SNM budgeted at ss_cold only, while mismatch costs about 45 mV.
     - minor
     - Read SNM checked at every corner over 50 samples.
     - ``snm`` bench at every corner (row read_snm)
   * - R12
     - A and D were given no hold time after PRE falls. A client that moves them on the edge that ends PRE races the latch closing, and one that moves them as soon as a request is taken changes them while the latch is still open.
     - serious
     - A and D must be held from the edge that takes the request until one tick after PRE falls, as the README's port table states.
     - ``macro`` bench: the client changes A and D exactly one tick after PRE falls, in both modes

The plan left two choices to the design without a failing case. The EN device
sits next to the data line in every stack, and the power and leakage benches
start every cell from a set state (``spice/cb_macro_states.spice``).

Review of the first circuit
---------------------------

The first circuit, every block as schematic transistors at all five corners,
was reviewed by reading its netlists, benches and sign-off logs, with the
column waveforms at ff_hot and the macro waveforms at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The decoder reference was the worst of eight paths, four of them a wordline switching off. On the select path alone the fast write ratio at ff_hot was 1.044.
     - serious
     - The reference is the worst select path (a wordline rising, both predecoders, both address edges); the deselect paths are printed as ``deselect_ns``. The second write leg has its own enable, so EN drives only the first leg, and the first-leg EN and DATA devices are 5 um.
     - ``column_fast`` at every corner on the extracted slice (row write_ratio_fast, worst 0.772 at ff_hot)
   * - R14
     - The power bench counted the core rail only and said nothing of the charge drawn through the pins.
     - serious
     - ``power_uw`` is core-rail power. The bench also prints ``pin_charge_uw`` (loaded drivers on their own rails against an unloaded copy) and the capacitance of each pin, which the README gives.
     - ``power`` bench, rows power_fast and pin_charge (at most 36.21 uW, the first circuit's value; 33.45 uW extracted); the ``flow`` bench loads the sequencer's outputs with these capacitances
   * - R15
     - Nothing guarded the precharge-off margin.
     - minor
     - Printed by both column benches.
     - rows precharge_margin_fast and precharge_margin_low, at least 0 ns at every corner
   * - R16
     - The column benches set one cell only; the half-selected neighbour started near mid-rail.
     - minor
     - Every cell starts from a set state. The far cell of the unselected column starts at 0, the complement of the last write to its neighbour, and is sampled as each access ends.
     - rows halfselect_fast and halfselect_low
   * - R17
     - Half of the fast-mode writes stored the value the cell already held.
     - minor
     - The cells of rows 0 and 15 start from the complement of the first pattern written to them (``spice/gen_macro.py``).
     - ``macro`` bench (rows function_typical and function)
   * - R18
     - A phase input from a 1.08 V always-on rail under a 1.32 V core gave a fast write ratio of 1.21 and a restore ratio of 0.97.
     - serious
     - NMOS-heavy first stages on PRE, WLE and FAST, with PMOS widths taken down so that the pins carry no more gate. The cost is idle current in fast mode, 25 uA at ff_hot with the always-on rail at 1.08 V, which no row covers; a level shifter on PRE would remove it at the cost of a stage in the precharge-off path.
     - rows write_ratio_fast_aon_low and restore_ratio_fast_aon_low (column_fast, ff_hot, ``vaon = 1.08``: 0.890 and 0.707 extracted); the column and leakage crossing runs of ``doc/crossings.md``
   * - R19
     - CPU time was given in seconds from one machine.
     - minor
     - The README gives each bench as a ratio to column_fast at the same corner, from one run.
     - the README's CPU table

Review of the built macro
-------------------------

The macro with its drawn slice, timed model, sequencer flow and datasheet was
reviewed by reading its netlists, benches, model, flow and sign-off logs, with
short runs at one corner and the routed sequencer timed again at its output
ports. R22 and R23 belong to the drawing of the whole macro and stay open until
then.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - Nothing bounded the skew between PRE falling and WLE rising at the pins, and the precharge turned off on PRE alone. With PRE 0.099 ns behind WLE at ff_hot the precharge margin was -0.011 ns; 0.25 ns behind, the fast write ratio was 1.77.
     - serious
     - Each column turns its precharge off on the earlier of PRE falling and WLE rising (pg1 = NAND(PRE, wleb)), for a skew of up to 0.25 ns either way. The datasheet gives the bound with the phase pins, and the timed model makes the access unknown when PRE falls more than 0.25 ns after WLE.
     - rows precharge_margin_fast_skew, precharge_margin_low_skew and write_ratio_fast_skew (column benches at ff_hot, ``skew`` of -0.25 and 0.25 ns, always-on rail at 1.32 and 1.08 V); row pre_wle_skew (``flow`` bench, 0.135 ns); planted fault ``precharge_wle_removed.patch``; ``tests/test_model_bench.py``
   * - R21
     - In fast mode with the always-on rail at 1.08 V under a 1.32 V core the macro drew 25.4 uA idle at ff_hot, and the datasheet claimed that every phase input lands on an NMOS-heavy gate, which the latch's PRE inverter and the decoder's WLE inverter were not.
     - minor
     - The precharge's PRE device is a 0.15 by 0.5 um hold device, and the latch's PRE inverter and the FAST inverters have long PMOS. The datasheet states which first stages are ordinary inverters and gives the idle current at both always-on levels.
     - ``idle_fast`` bench, row idle_fast_aon (1.811 uA at 1.08 V, 0.870 uA at 1.32 V, ff_hot)
   * - R22
     - The timing benches run the slice extracted alone, where the bitlines carry less load than in the row, and the cells are extracted one at a time.
     - minor
     - Open: the column and macro benches will take the drawn array once the whole macro is drawn.
     - open, in ``signoff/pending`` until the whole macro is drawn
   * - R23
     - The bitcell's storage nodes carry unequal loads.
     - minor
     - Open: the nodes will be drawn as images of each other when the cell is next drawn.
     - open, in ``signoff/pending`` until the whole macro is drawn
   * - R24
     - The bench drivers' comment gave PRE and WLE about 110 fF each.
     - minor
     - The comment gives the power bench's figures.
     - reading of ``bench/drivers.inc``
   * - R25
     - The documents gave bench-driven delays as the macro's own. Behind the sequencer's sg13g2_buf_1 phase outputs every pin delay is longer.
     - minor
     - The datasheet and README state the phase drive and the Q load.
     - reading of both
