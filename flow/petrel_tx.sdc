current_design petrel_tx

# ps and fF, as the asap7 libraries
set period 666.667

# clk is the divider's 1.5 GHz phase; word_clk is clk divided by two in a register, and
# rises on the clk edges that take a word
create_clock -name clk -period $period [get_ports clk]
create_generated_clock -name word_clk -source [get_ports clk] -divide_by 2 [get_ports word_clk]
set_clock_uncertainty 20 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# system side, launched and captured on word_clk
set system_inputs [get_ports {word[*] address[*] write wdata[*]}]
set system_outputs [get_ports {rdata[*] ready}]
set_input_delay -max [expr 0.6 * $period] -clock word_clk $system_inputs
set_input_delay -min 0 -clock word_clk $system_inputs
set_output_delay -max [expr 0.6 * $period] -clock word_clk $system_outputs
set_output_delay -min 0 -clock word_clk $system_outputs

# a word is taken by clk registers enabled on the next rising edge of word_clk, two clk
# periods after its launch
set_multicycle_path -setup 2 -from $system_inputs -to [get_clocks clk]
set_multicycle_path -hold 1 -from $system_inputs -to [get_clocks clk]

# ready and rdata change only on the clk edges between words, half a word cycle from
# either edge of word_clk that could capture them
set_multicycle_path -hold 1 -to $system_outputs

# reset is released with the clocks stopped
set_false_path -from [get_ports rst_n]

# serialiser: m1 to m4 take d and s on the falling edge of the same phase and leave the
# logic 300 ps of the half period
set_output_delay -max [expr $period / 2 - 300] -clock clk -clock_fall [get_ports {d[*] s[*]}]
set_output_delay -min 0 -clock clk -clock_fall [get_ports {d[*] s[*]}]

set_load 2 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
