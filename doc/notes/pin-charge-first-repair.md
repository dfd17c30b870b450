# First write repair moved charge onto the pins

The first version of the write repair widened all three devices of each first-leg stack to 5 um and gave the pg1 inverter a 3 um NMOS. The power bench, which now measures the charge that the macro's own gates draw through the pins, gave 37.6 uW against 36.2 uW on the first circuit. The WE pin went from 81 to 95 fF, because the WE devices of the stacks sit straight on it, and PRE from 169 to 173 fF.

We kept the WE device of each stack at 4 um and widened only EN and DATA. The pg1 NMOS went to 2.5 um, and the second-leg NAND of the precharge shrank from 4/2 um to 1.5/0.8 um. The pin charge is now 34.4 uW (PRE 156 fF, WE 81 fF) and the row pin_charge holds it at 36.21 uW or less. The write ratio at ff_hot rose from 0.732 to 0.756 by this step.

Runs: `signoff sim signoff/cutover_bank.toml power --corner tt` and `column_fast --corner ff_hot`, schematic, on both versions.
