current_design petrel_rx

# ps and fF, as the asap7 libraries
set strobe_period 666.667
set word_period 1333.333

# clk_1g5 is the delayed strobe divided by four in rx_div4; clk is the receiver's own word
# clock, at the same word rate as the transmitter's but with any phase within two word
# cycles, so the two are timed as unrelated and each crossing is bounded below
create_clock -name strobe_clk -period $strobe_period [get_ports clk_1g5]
create_clock -name word_clk -period $word_period [get_ports clk]
set_clock_uncertainty 20 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# demux4 holds q valid for 300 ps around the logic's capture edge
set_input_delay -max [expr $strobe_period - 150] -clock strobe_clk [get_ports {q[*]}]
set_input_delay -min 150 -clock strobe_clk [get_ports {q[*]}]

# system side on the word clock
set system_inputs [get_ports {address[*] write wdata[*]}]
set system_outputs [get_ports {word[*] valid rdata[*]}]
set_input_delay -max [expr 0.3 * $word_period] -clock word_clk $system_inputs
set_input_delay -min 0 -clock word_clk $system_inputs
set_output_delay -max [expr 0.3 * $word_period] -clock word_clk $system_outputs
set_output_delay -min 0 -clock word_clk $system_outputs

# retimer slots: a slot is read n word cycles (5 to 7) after it is written, so its data
# needs only to cross within one strobe period; hold is not a concern across the two clocks
set_max_delay -ignore_clock_latency -from [get_clocks strobe_clk] -to [get_clocks word_clk] $strobe_period
set_false_path -hold -from [get_clocks strobe_clk] -to [get_clocks word_clk]

# word clock into the strobe side: stop goes through two flops (stop_meta, stop_sync), and
# div_rst only clears registers while the strobe is stopped
set_false_path -from [get_clocks word_clk] -to [get_clocks strobe_clk]

# reset is released while no strobe runs; n is a strap, held from reset
set_false_path -from [get_ports {rst_n n[*]}]

# dec is the duty comparator's asynchronous decision, taken through two flops
set_false_path -from [get_ports dec]

# trainer codes and controls into the analog: each holds for at least a word cycle, and the
# trainer waits its settle time after every change before it reads a result
set_false_path -to [get_ports {trim_a[*] trim_b[*] cal dly[*] duty[*] chop div_rst}]

set_load 2 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
