# Input latches bypassed by a net name that differed only in case

The first macro netlist named each latch output after its pin in lower case (pin A0, latched net a0). SPICE names ignore case, so every latch had its input tied to its output. The power bench gave 362 uW at tt against the 150 uW limit, with 441 uA flowing from the core rail whenever the data pattern was 0101. The D pins sat at 0.23 V and 0.93 V, where the latch output inverters fought the bench's pin drivers. The reads of word 31 also selected row 0, because the address never reached the decoder.

The generator now names latched nets with a `_q` suffix (a0_q, d0_q), and says why in the netlist. The power bench then gave 139.7 uW at tt.

Runs: `signoff sim signoff/cutover_bank.toml power --corner tt` (schematic), before and after the change.
