current_design kadro_qual

# osc reaches 135.9 kHz (7.36 us) at the fastest corner of the enumeration,
# before the trim, and 5 us leaves a third of that period in hand
set clk_period 5000
create_clock -name osc -period $clk_period [get_ports osc]
set_clock_uncertainty -setup 0.2 [get_clocks osc]
set_clock_uncertainty -hold 0.05 [get_clocks osc]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ports
set inputs  [get_ports {rst_n pd ref_ok}]
set outputs [get_ports {osc_en clk ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay  [expr {0.2 * $clk_period}] -clock osc $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock osc $outputs

# ready lets pd clear the count only once ready is low, and a cleared count
# keeps ready low, so no path through the latch output and a clear of the count
# is true. The cut also breaks the loop through the open latch, along which the
# timer otherwise borrows a whole phase.
set_false_path -through [all_registers -level_sensitive -output_pins] -through [get_pins count*/RESET_B]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# OpenSTA leaves clear-to-Q arcs untimed by default, which would hide the
# asynchronous fall of ready on its way into clk
set sta_preset_clear_arcs_enabled 1
