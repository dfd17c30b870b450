current_design cb_seq

# CLOCK

set clk_period 2.5
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS

# Every input is driven by the client's logic, taken here as a buf_4 output.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# req, we and fast are launched by the client's registers on clk, so a fifth
# of the period goes to their clock-to-output delay and wiring.
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {req we fast}]

# The reset is asserted asynchronously but released by the client's reset
# synchroniser on clk. It gets the same budget as the other inputs, so that
# recovery and removal at the registers are timed instead of cut.
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports rst_n]

# OUTPUTS

# Loads in pF. pre, wle, write and fast_q drive the macro's PRE, WLE, WE and
# FAST pins at the capacitances measured by the power bench. lat and busy go
# to the client's logic and carry a small client load.
set_load 0.078 [get_ports pre]
set_load 0.080 [get_ports wle]
set_load 0.099 [get_ports write]
set_load 0.118 [get_ports fast_q]
set_load 0.010 [get_ports {lat busy}]

# The macro's phase pins and the client's registers act on the next edge, so a
# fifth of the period is kept back for the wiring and the receiving side.
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
