# Jiaro engine at 320 MHz
source /opt/signoff/sdc.tcl

# The flow takes the synthesis target from this line.
set clk_period 3.125
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets count from the mean clock arrival at the engine's registers.
set outside [at_mean_arrival clk]

# latch words, launched by the phase latches on the rising edge
# A latch decides within 0.6 ns at the slow corner, and the rest is wire from the analog rows.
set latch_words [get_ports {q_main[*] q_half[*]}]
set_input_delay {*}$outside -max 1.25 $latch_words
set_input_delay {*}$outside -min 0.10 $latch_words

# calibration controls, quasi-static but timed as SoC register outputs on clk
set controls [get_ports {cal_enable weight_select[*]}]
set_input_delay {*}$outside -max 1.25 $controls
set_input_delay {*}$outside -min 0.10 $controls

# words and flags into SoC registers on clk
set_output_delay {*}$outside -max 1.00 [all_outputs]
set_output_delay {*}$outside -min 0.00 [all_outputs]

# asynchronous reset
# Release goes through the engine's own two-stage synchroniser, so the port keeps only a bound.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
