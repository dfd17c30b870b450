# Model bench stopped by a slow address path

The first model bench timed the address path in windows of one decoder period (4 ns in fast mode), found each wordline edge by counting rising edges from the start, and took its reference read from the column benches' own sequence, which steps the address through four rows just before the first access. With the predecode wire estimates entered as 6 pF instead of 6 fF, the address took 16 ns to reach a wordline at tt. The decoder run then lost count of its wordline edges and the reference wrote its first words while the address was still moving, so the bench stopped with a failed measurement instead of printing a setup time that the model could judge.

The decoder run now gives each step twelve decoder periods and times each wordline from the address edge that selects it. The column circuit moved into `bench/column_circuit.inc`, shared by the column benches and by the model's reference, which holds the address on row 15 from the start. The column benches gave the same figures after the split (column_fast at tt: read 1.078 ns, restore ratio 0.537971). With the slip in place the bench now prints a setup time of 9.6 to 28.7 ns in fast mode over the corners, the reference read is unchanged, and the checkerboard on the model loses all 128 words it reads.
