source /opt/signoff/sdc.tcl

current_design tagclock_cal

# CLOCK
# ORFS reads the period for synthesis from this line by the variable's name.
set clk_period 40.0 ;# ns
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# OUTPUTS
set outside [at_mean_arrival CLK]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# CAL enters a two-flop synchroniser, and RSTN and EN reach the reset synchroniser's
# asynchronous clears, so their edges bear no relation to CLK. Each keeps a 5 ns bound on
# its wire in place of a clocked check, and has no hold or removal check. The zero input
# delay only gives the bound a start point, so that check_setup finds no unclocked input.
set asynchronous_inputs [get_ports {CAL RSTN EN}]
set_input_delay 0.0 -clock CLK $asynchronous_inputs
set_max_delay -ignore_clock_latency 5.0 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
