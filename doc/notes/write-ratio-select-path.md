# Fast write ratio over 1.0 on the select-path decoder

The column benches took the decoder path as the worst of eight paths, four of which end on a wordline switching off. Once the reference is the select path alone (a wordline rising, both predecoders, both address edges), the decoder at ff_hot is 0.212 ns instead of 0.248 ns, and the fast write ratio became 1.044 there, with 0.86 to 0.87 at tt and sf_cold.

The write spent its time in two places. EN drove the EN gates of both legs, 16 um of stack gate, although the second leg is off in fast mode. And at ff_hot the stacks started while the precharge was still on, so part of the stack current went into the precharge PMOS.

We gave the second leg its own enable, en2 = EN and slow (a NAND and an inverter off EN), so that EN drives only the first leg. That alone brought the ratio at ff_hot to 0.838. The first-leg EN and DATA devices were then widened from 4 to 5 um (the WE device stays at 4 um, because it loads the WE pin). The second-leg precharge NAND was made smaller, which takes gate off the PRE pin and lets the first-leg gate turn off sooner.

Results on the schematic (`signoff sim signoff/cutover_bank.toml column_fast --corner CORNER`): write ratio 0.756 at ff_hot, 0.662 at tt, 0.611 at ss_cold, 0.675 at sf_cold and 0.639 at fs_hot. The decoder is unchanged. Power at tt went from 144.4 to 142.0 uW.
