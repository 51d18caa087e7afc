# Worst setup and hold slack of each corner and the instance counts, written for flow/run.py
set figures [open $::env(REPORTS_DIR)/6_figures.rpt w]
puts $figures "time_unit_s [sta::unit_scale time]"

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    puts $figures "begin $check $corner"
    close $figures
    report_checks -path_delay $delay -scenes $corner -digits 4 -format full >> $::env(REPORTS_DIR)/6_figures.rpt
    set figures [open $::env(REPORTS_DIR)/6_figures.rpt a]
    puts $figures "end $check $corner"
  }
}

# logic cells only: taps and fillers are physical
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master getType] ne "CORE" || [string match TAPCELL* [$master getName]] } {
    continue
  }
  incr cells
}
puts $figures "cells $cells"
puts $figures "flops [llength [all_registers -cells]]"
close $figures
