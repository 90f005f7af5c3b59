# ==============================================================================
# constraint.sdc  clocks, bus timing and exceptions of the PLL logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

set period_ref 10.0
set period_fb  9.8

create_clock -name clk_ref4 -period $period_ref [get_ports clk_ref4]

# clk_fb4 runs at 98 to 102 MHz while the loop settles, so it is timed at its
# fastest
create_clock -name clk_fb4 -period $period_fb [get_ports clk_fb4]

# The bus clock is clk_ref4 buffered out of the block, and the bus controller
# launches and captures on this port
create_generated_clock -name pclk -source [get_ports clk_ref4] -divide_by 1 [get_ports pclk]

# The feedback count crosses into clk_ref4 as Gray code through two
# flip-flops, and ref_toggle, ack and ref_lost each through a two-flop
# synchroniser, so the domains are asynchronous
set_clock_groups -asynchronous -group {clk_ref4 pclk} -group {clk_fb4}

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------------------
# Derate, drivers and loads
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Register bus
# ------------------------------------------------------------------------------

set bus_inputs  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*]}]

# The controller is given 30% of the period on each side, and no hold margin
# of its own (a minimum delay of 0).
set_input_delay  -clock pclk -max [expr {0.3 * $period_ref}] $bus_inputs
set_input_delay  -clock pclk -min 0.0                        $bus_inputs
set_output_delay -clock pclk -max [expr {0.3 * $period_ref}] $bus_outputs
set_output_delay -clock pclk -min 0.0                        $bus_outputs

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------

# rst_n is asserted asynchronously and released through a two-flop reset
# synchroniser in each domain.
set_false_path -from [get_ports rst_n]

# The analog flags and the standby pin are levels caught by two-flop
# synchronisers on clk_ref4. The bound keeps their wires from eating the
# synchroniser's settling time, and no hold check applies.
set flag_inputs [get_ports {standby fll_flag vt_low vt_high}]
set_max_delay 5.0 -ignore_clock_latency -from $flag_inputs
set_false_path -hold -from $flag_inputs

# fb_q0 and fb_q1 are the Johnson bits of the feedback divider, which runs
# apart from clk_ref4, and reach the count synchroniser alike.
set johnson_inputs [get_ports {fb_q0 fb_q1}]
set_max_delay 5.0 -ignore_clock_latency -from $johnson_inputs
set_false_path -hold -from $johnson_inputs

# The analog controls and status outputs are static levels, so they are left
# untimed.
