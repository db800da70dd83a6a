# pitar_rx_slice: the lane's byte clock and the die's word clock, asynchronous to each other
source /opt/signoff/sdc.tcl

create_clock -name clk_byte -period 4.0 [get_ports clk_byte]
create_clock -name clk_word -period 8.0 [get_ports clk_word]
if {[info exists ::clock_tree_built] && $::clock_tree_built} { set_propagated_clock [all_clocks] }

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set byte_inputs [get_ports {byte_in[*]}]
set word_inputs [get_ports {scan_start scan_retrain settle_words[*] window_words[*] track_width[*]
    chain_in[*] align_epoch word_delay[*]}]
set word_outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Each side of a port between blocks keeps 30% of the period from its mean clock arrival,
# which leaves 40% for the wire and the skew between the blocks' trees. A hold budget of
# 0.1 ns at the outputs covers that skew.
set byte_side [at_mean_arrival clk_byte]
set_input_delay {*}$byte_side -max 2.8 $byte_inputs
set_input_delay {*}$byte_side -min 0.0 $byte_inputs
set word_side [at_mean_arrival clk_word]
set_input_delay {*}$word_side -max 5.6 $word_inputs
set_input_delay {*}$word_side -min 0.0 $word_inputs
set_output_delay {*}$word_side -max 5.6 $word_outputs
set_output_delay {*}$word_side -min -0.1 $word_outputs

# Every crossing between the two clocks is the FIFO's: its Gray pointers each way, the
# memory read on clk_word, and the clear and flags through their synchronisers. Each is
# bounded by the byte period, the shorter one, with no clock latency and no hold check. A
# Gray pointer's bits must land within one period of the faster clock so that its
# synchroniser sees one bit change at a time, and an entry is read only after the write
# pointer has crossed two flops, so the same bound leaves the memory a word period to spare.
set_max_delay -ignore_clock_latency -from [get_clocks clk_byte] -to [get_clocks clk_word] 4.0
set_max_delay -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks clk_byte] 4.0
set_false_path -hold -from [get_clocks clk_byte] -to [get_clocks clk_word]
set_false_path -hold -from [get_clocks clk_word] -to [get_clocks clk_byte]

# The reset is released asynchronously into the block's own synchronisers, so it is
# bounded to a byte period with no hold check.
set_input_delay -clock clk_word 0.0 [get_ports rstb]
set_max_delay -ignore_clock_latency -from [get_ports rstb] 4.0
set_false_path -hold -from [get_ports rstb]
