# Retention voltage raised by the butterfly's forcing resistor

The hold butterflies force one storage node at a time through a switch resistor, and the idle switch is opened by setting it to a high value. The snm bench uses 1e12 ohm. Near 0.1 V at ss_cold the cell leaks well under a picoampere, so 1e12 ohm to ground was no longer negligible against it and pulled the idle node. Some ss_cold samples came out with a retention voltage up to 70 mV higher than the cell's own (sample 43 read 135 mV instead of 65 mV).

The drv bench opens the switch with 1e15 ohm. Its results are the same at 1e15 and 1e18 ohm. At 0.855 V the choice moves the hold SNM by about 1 uV, so the snm bench keeps its 1e12 ohm.
