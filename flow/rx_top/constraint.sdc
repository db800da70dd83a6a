# pitar_rx as one block: the word clock, div8 and the 18 lanes' byte clocks, all asynchronous
source /opt/signoff/sdc.tcl

create_clock -name clk_word -period 8.0 [get_ports clk_word]
create_clock -name div8 -period 8.0 [get_ports div8]
for {set lane 0} {$lane < 18} {incr lane} {
    create_clock -name clkw_$lane -period 4.0 [get_ports "clkw\[$lane\]"]
}
if {[info exists ::clock_tree_built] && $::clock_tree_built} { set_propagated_clock [all_clocks] }

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set asynchronous [get_ports {rstb sideband_in}]
set word_inputs [get_ports {link_enable address[*] write write_data[*] read}]
set word_outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Each port keeps 30% of the period from its mean clock arrival, as in the blocks.
set word_side [at_mean_arrival clk_word]
set_input_delay {*}$word_side -max 5.6 $word_inputs
set_input_delay {*}$word_side -min 0.0 $word_inputs
set_output_delay {*}$word_side -max 5.6 $word_outputs
set_output_delay {*}$word_side -min -0.1 $word_outputs
for {set lane 0} {$lane < 18} {incr lane} {
    set bits {}
    for {set bit 0} {$bit < 8} {incr bit} { lappend bits "byte_in\[[expr {8 * $lane + $bit}]\]" }
    set bits [get_ports $bits]
    set byte_side [at_mean_arrival clkw_$lane]
    set_input_delay {*}$byte_side -max 2.8 $bits
    set_input_delay {*}$byte_side -min 0.0 $bits
}

# Crossings are bounded as in the slices (the FIFOs, by the byte period) and the common
# block (div8's Gray count, by its period), with no clock latency and no hold check.
for {set lane 0} {$lane < 18} {incr lane} {
    set_max_delay -ignore_clock_latency -from [get_clocks clkw_$lane] -to [get_clocks clk_word] 4.0
    set_max_delay -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks clkw_$lane] 4.0
    set_false_path -hold -from [get_clocks clkw_$lane] -to [get_clocks clk_word]
    set_false_path -hold -from [get_clocks clk_word] -to [get_clocks clkw_$lane]
}
set_max_delay -ignore_clock_latency -from [get_clocks div8] -to [get_clocks clk_word] 8.0
set_max_delay -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks div8] 8.0
set_false_path -hold -from [get_clocks div8] -to [get_clocks clk_word]
set_false_path -hold -from [get_clocks clk_word] -to [get_clocks div8]

# The reset and the other die's sideband line enter synchronisers, bounded to a byte period.
set_input_delay -clock clk_word 0.0 $asynchronous
set_max_delay -ignore_clock_latency -from $asynchronous 4.0
set_false_path -hold -from $asynchronous
