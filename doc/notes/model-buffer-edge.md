# Model read access long in low mode at sf_cold

The first model bench drove the output buffer's run with a straight ramp through the trip point, at the slope that DLB had there in the column run. At sf_cold in low mode the model then read in 3.972 ns against 3.707 ns on the column circuit end to end, 7.1% apart, while every other corner and mode agreed within 2.2%.

Probing DLB in the reference run at sf_cold showed where the time went. The wordline and bitline parts of the model matched the reference to within a few ps, but the buffer took 1.223 ns in its own run against 0.967 ns in the reference. DLB falls at 0.17 V/ns through the trip (0.495 V) and at 0.20 V/ns lower down, and the buffer's PMOS, weak at sf_cold and 0.855 V, only pulls Q to 90% once DLB is well below the trip. A straight ramp at the trip's slope arrives there too late.

The column run now times DLB at every tenth of the rail, and the buffer run replays that edge point by point. At sf_cold the low-mode model read became 3.757 ns, 1.3% from the reference, and the other corners stayed within 1.1% (`signoff sim signoff/cutover_bank.toml model` at each corner, bitcell, slice and buffer extracted).
