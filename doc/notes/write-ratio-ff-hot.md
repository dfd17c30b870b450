# Write ratio tightest at ff_hot, not at sf_cold

The plan expected the write discharge to bind at sf_cold. The first full run gave a fast-mode write ratio of 0.960 at ff_hot against 0.827 at sf_cold, so ff_hot came within 4% of the limit. At ff_hot the decoder path falls to 0.248 ns, while the write path still spends most of its time in the NAND and inverter that form EN from WLE and WE and drive four 4 um stack gates.

We doubled the EN NAND (1.2 um PMOS, 2.4 um NMOS) and widened the EN inverter to 6/3 um. The column_fast bench then gave 0.890 at ff_hot and 0.745 at tt. Power at tt rose from 139.7 to 143.3 uW, because the wider gates switch on every write, and the stretch leakage at ff_hot from 548.5 to 569.6 nA.

Runs: `signoff sim signoff/cutover_bank.toml column_fast --corner ff_hot` and `power --corner tt` (schematic), before and after the change.
