# rx_digital at 16 Gb/s; times in ps and loads in fF, as the kit's Liberty gives them
current_design rx_digital

create_clock -name clk_2g -period 500 [get_ports clk_2g]
create_clock -name clk_500m -period 2000 [get_ports clk_500m]

# The demux's dividers keep clk_500m 17 to 28 ps behind the clk_2g edge that it follows.
set_clock_latency -source -early 17 [get_clocks clk_500m]
set_clock_latency -source -late 28 [get_clocks clk_500m]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs]
set_load 2 [all_outputs]

# Port delays count from each clock's mean arrival at its registers once the tree is built
# (::clock_tree_built), and from the port before.
source /opt/signoff/sdc.tcl
set byte_clock [at_mean_arrival clk_2g]
set word_clock [at_mean_arrival clk_500m]

# demux word and level bits, 23 to 53 ps after clk_2g falls
set demux_inputs [get_ports {data[*] level[*]}]
set_input_delay {*}$byte_clock -clock_fall -min 23 $demux_inputs
set_input_delay {*}$byte_clock -clock_fall -max 53 -add_delay $demux_inputs

# up follows ck_word, the complement of clk_500m, through slope_det's latch
set_input_delay {*}$word_clock -clock_fall -min 23 [get_ports up]
set_input_delay {*}$word_clock -clock_fall -max 200 -add_delay [get_ports up]

# core side: registers and idle request, a third of the word each way
set core_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we idle_req}]
set_input_delay {*}$word_clock -min 0 $core_inputs
set_input_delay {*}$word_clock -max 660 -add_delay $core_inputs

set core_outputs [get_ports {word[*] word_valid ready weak_input_timeout train_timeout reg_rdata[*]}]
set_output_delay {*}$word_clock -min 0 $core_outputs
set_output_delay {*}$word_clock -max 660 -add_delay $core_outputs

# rst_n asserts asynchronously and is released through a two-flop synchroniser on each clock, so
# the first stage's recovery is not timed.
set_false_path -from [get_ports rst_n]

# The codes, trims, enables and hold to the analog blocks change only between training phases,
# tens of words apart, and the analog settles on them for several words, so they are static here.
set_false_path -to [get_ports {offset_code[*] gain[*] weight[*] trim_even[*] trim_odd[*] sref[*] en_bias en_fe en_eq en_clk hold}]
