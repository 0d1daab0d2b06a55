current_design kadro_qual

# osc is fastest at trim code 255 at ss, 1.98 V, -40 C with low passives:
# 191.7 kHz (5.22 us) on the extracted core, as `make fastest` records it
# in doc/runs/fastest.rst, so 5 us keeps 4% in hand. Its shorter phase
# there, 49.98% or 2.61 us, stays above the 2.5 us half period timed here.
set clk_period 5000
create_clock -name osc -period $clk_period [get_ports osc]
set_clock_uncertainty -setup 0.2 [get_clocks osc]
set_clock_uncertainty -hold 0.05 [get_clocks osc]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ports
set outputs [get_ports {osc_en clk ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay  [expr {0.2 * $clk_period}] -clock osc [get_ports pd]
set_output_delay [expr {0.2 * $clk_period}] -clock osc $outputs

# rst_n and ref_ok are asynchronous to osc, so no path from them is timed.
# osc is held still while rst_n is low and when ref_ok rises, so neither
# release can race an edge of osc, and a fall of ref_ok reaches ready only
# through a falling edge of osc.
set_false_path -from [get_ports {rst_n ref_ok}]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# OpenSTA leaves clear-to-Q arcs untimed by default, which would hide the
# path from ready through the count's clear back to ready
set sta_preset_clear_arcs_enabled 1
