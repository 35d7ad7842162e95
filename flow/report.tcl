# One corner's timing of the routed logic, and at the typical corner its area,
# cells and power. Each report goes to REPORT alone, so that every line of it
# can be read back.
set results $::env(RESULTS_DIR)
set report $::env(REPORT)

read_db $results/6_final.odb
read_liberty $::env(LIBERTY)
read_spef $results/6_final.spef
read_sdc $::env(GAMLOCK_SDC)
set_propagated_clock [all_clocks]

file delete $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

# DESIGN RULES
# The Liberty fanout limit of 8 holds for the clock tree's buffers too. The
# violators' report comes first, because without it the fanout count crashes
# this OpenROAD.
report_check_types -max_slew -max_capacitance -max_fanout -violators > $report.violators
set file [open $report a]
puts $file "max slew violation count [sta::max_slew_violation_count]"
puts $file "max cap violation count [sta::max_capacitance_violation_count]"
puts $file "max fanout violation count [sta::max_fanout_violation_count]"
close $file

if {$::env(CORNER) eq "typ"} {
  tee -quiet -append -file $report { report_design_area }
  tee -quiet -append -file $report { report_cell_usage }

  # POWER IN LOCK
  # Both clocks run at 100 MHz in lock, and every other net toggles on 10% of
  # the clock cycles.
  create_clock -name div64 -period 10.0 [get_ports div64]
  set_propagated_clock [all_clocks]
  set_power_activity -global -activity 0.1
  report_power -digits 6 >> $report
}
