# ==============================================================
# constraint.sdc   Clock, derates and port timing of the sequencer
# ==============================================================

current_design sequencer

# --------------------------------------------------------------
# Clock
# --------------------------------------------------------------

create_clock -name clk -period 2.5 [get_ports clk]

# --------------------------------------------------------------
# Derates
# --------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# --------------------------------------------------------------
# Ports
# --------------------------------------------------------------

# The host drives the inputs from its own registers on clk, and the
# outputs feed the column's buffers and word-line drivers. Each side is
# given 30% of the cycle (0.75 ns), about a host register's clock to
# output at the slow corner plus the wiring to the block's edge.
set inputs  [get_ports {start write addr[*] din wake_wait[*] sleep_req}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 $outputs

set_input_delay  -clock clk -max 0.75 $inputs
set_input_delay  -clock clk -min 0.10 $inputs
set_output_delay -clock clk -max 0.75 $outputs
set_output_delay -clock clk -min 0.00 $outputs

# --------------------------------------------------------------
# Reset
# --------------------------------------------------------------

# rst_n is asynchronous. The host releases it while start is low, when
# every register's next value is its reset value, so a release at any
# point of the cycle leaves the state unchanged. Its spread to the
# registers is bounded to one cycle, and its removal is not timed.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 2.5
set_false_path -hold -from [get_ports rst_n]
