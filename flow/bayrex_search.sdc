# ---------------------------------------------------------------------------
# bayrex_search.sdc  Search logic constraints at 32 MHz
# ---------------------------------------------------------------------------
current_design bayrex_search

# ---------------------------------------------------------------- clock
set period 31.25

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ---------------------------------------------------------------- pins
set async_inputs [get_ports {en range_hi cmp_lo cmp_hi}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load         0.02 [all_outputs]
set_input_delay  0 -clock clk $async_inputs

# ---------------------------------------------------------------- asynchronous pins
# EN clears en_meta and en_sync at once, and every other register is released
# by en_sync, whose recovery and removal stay timed. RANGE, CMP_LO and CMP_HI
# enter two-stage synchronisers only, so no path from a pin into a register is
# timed.
set_false_path -from $async_inputs -to [all_registers]

# The outputs drive analog blocks that have no clock. Each must settle within
# 10 ns of a clock edge, and within 5 ns of a pin change on the paths that
# bypass the registers (DIS released by CMP_LO, every output gated by EN, the
# count decoded from the raw RANGE).
set_max_delay 10 -to [all_outputs]
set_max_delay 5  -from $async_inputs -to [all_outputs]

# ---------------------------------------------------------------- derate
# Repair works to the same 5% derate that the flow bench applies.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
