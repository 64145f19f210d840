# ══════════════════════════════════════════════════════════════════════════
# constraint.sdc
# Clocks, port budgets and derates of the conversion control
# ══════════════════════════════════════════════════════════════════════════
set clk_period   30517.578
set pulse_period 1000.0
set io_fraction  0.2

set async_inputs [get_ports {rst_n ramps32 test_mode test_code[*]}]
set outputs      [get_ports {seli[*] selo[*] tm code[*] count[*] n32 valid under over code_refused}]

# ─── Clocks ────────────────────────────────────────────────────────────────
create_clock -name clk -period $clk_period [get_ports clk]

# The one-shot repeats no faster than about 4 us, so a 1 us period bounds
# the Gray counter's own paths with room to spare
create_clock -name pulse -period $pulse_period [get_ports pulse]

# The count crosses into clk as Gray code through two flip-flops, and the
# synchronised reset releases the Gray counter at any time against pulse,
# which is safe because its first count moves a single bit
set_clock_groups -asynchronous -group {clk} -group {pulse}

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ─── Drivers and loads ─────────────────────────────────────────────────────
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ─── Inputs ────────────────────────────────────────────────────────────────
set_input_delay -clock clk -max [expr {$io_fraction * $clk_period}] $async_inputs
set_input_delay -clock clk -min 0.0 $async_inputs

# These inputs change at any time and land on two-flop synchronisers (rst_n
# on the reset synchroniser), so they keep their setup and recovery bound
# and lose the hold and removal checks that cannot apply to them
set_false_path -hold -from $async_inputs

# ─── Outputs ───────────────────────────────────────────────────────────────
set_output_delay -clock clk -max [expr {$io_fraction * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# pulse_out is the ramp pulse gated by tm and crosses no register, so it has
# a bound on its delay through the block in place of a clocked budget
set_max_delay 20.0 -to [get_ports pulse_out]

# ─── Derates ───────────────────────────────────────────────────────────────
set_timing_derate -early 0.95
set_timing_derate -late  1.05
