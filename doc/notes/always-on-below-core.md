# Phase inputs from an always-on rail below the core

The always-on rail (1.08 to 1.32 V) can sit 0.24 V below a fast-mode core at 1.32 V. With column_fast at ff_hot and the always-on rail at 1.08 V, the write ratio was 1.207 and the restore ratio 0.973 on the select-path decoder. A high PRE, WLE or FAST leaves the PMOS of the first local gate barely off, and the NMOS sees 1.08 V on its gate instead of 1.32 V, so every first stage switches late and fights its own pull-up.

The first stages are now ratioed for the lower input. The EN NAND has 3.4 and 3.0 um NMOS against 0.3 and 0.6 um PMOS, the pg1 inverter of the precharge has a 2.5 um NMOS against the 4 um PMOS that turns the precharge off, and both FAST inverters have an NMOS twice as wide as their PMOS. The PMOS widths were taken down where the gate sits on a pin, so the gate width on the pins does not grow.

The case is kept as the rows write_ratio_fast_aon_low and restore_ratio_fast_aon_low, column_fast at ff_hot with `vaon = 1.08`. On the schematic they give 0.871 and 0.735 (`signoff sim signoff/cutover_bank.toml column_fast --corner ff_hot --at vaon=1.08`).
