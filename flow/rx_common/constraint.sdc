# pitar_rx_common: the RX die's word clock, and the forwarded clock divided by 8, asynchronous
source /opt/signoff/sdc.tcl

create_clock -name clk_word -period 8.0 [get_ports clk_word]
create_clock -name div8 -period 8.0 [get_ports div8]
if {[info exists ::clock_tree_built] && $::clock_tree_built} { set_propagated_clock [all_clocks] }

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set asynchronous [get_ports {rstb sideband_in}]
set word_inputs [get_ports {link_enable done_toggle[*] busy[*] bad[*] chain_in[*] lane_words[*] lane_valid[*]
    lane_marker[*] locked[*] locked_epoch[*] arrival[*] delay_echo[*] address[*] write write_data[*] read}]
set word_outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Each side of a port between blocks keeps 30% of the period from its mean clock arrival,
# which leaves 40% for the wire and the skew between the blocks' trees. A hold budget of
# 0.1 ns at the outputs covers that skew.
set word_side [at_mean_arrival clk_word]
set_input_delay {*}$word_side -max 5.6 $word_inputs
set_input_delay {*}$word_side -min 0.0 $word_inputs
set_output_delay {*}$word_side -max 5.6 $word_outputs
set_output_delay {*}$word_side -min -0.1 $word_outputs

# The Gray count on div8 and the release of div8's reset cross into clk_word through
# synchronisers. Their bound is one period, with no clock latency and no hold check, so
# that the count's bits land within one div8 period and the synchroniser sees one bit
# change at a time.
set_max_delay -ignore_clock_latency -from [get_clocks div8] -to [get_clocks clk_word] 8.0
set_max_delay -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks div8] 8.0
set_false_path -hold -from [get_clocks div8] -to [get_clocks clk_word]
set_false_path -hold -from [get_clocks clk_word] -to [get_clocks div8]

# The reset and the other die's sideband line arrive with no relation to clk_word and enter
# synchronisers, so they are bounded to a word period with no hold check.
set_input_delay -clock clk_word 0.0 $asynchronous
set_max_delay -ignore_clock_latency -from $asynchronous 8.0
set_false_path -hold -from $asynchronous
