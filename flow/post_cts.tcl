# After the clock tree: port budgets against its mean arrival, the two trees balanced, then repair
set ::clock_tree_built 1
source $::env(RX_SDC_FILE)
estimate_parasitics -placement

# clk_500m drives ten times the registers of clk_2g, so its tree comes out deeper, and the gearbox's
# copy of the shift register, a clk_2g path into clk_500m registers, would need about 100 ps of hold
# buffers on each of its 48 bits. A chain of buffers at the root of clk_2g delays that whole tree
# instead, until its mean arrival at the fast corner is within one buffer of clk_500m's.
set root_buffers 0
while { $root_buffers < 24 } {
  set late [expr { [mean_clock_arrival clk_500m fast] - [mean_clock_arrival clk_2g fast] }]
  puts "clk_500m arrives [format %.1f $late] ps after clk_2g at the fast corner"
  if { $late < 10 } {
    break
  }
  set root_net [get_nets [[[[ord::get_db_block] findBTerm clk_2g] getNet] getName]]
  insert_buffer -net $root_net -buffer_cell BUFx4_ASAP7_75t_R -buffer_name clk_2g_delay_$root_buffers
  incr root_buffers
  detailed_placement
  estimate_parasitics -placement
}
puts "clk_2g root delayed by $root_buffers buffers"

repair_timing_helper
detailed_placement
