# Worst slack of the routed generator at each corner, with the SDC's derate
# and the flow's extracted parasitics.

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIBERTY)
read_liberty -corner fast $::env(FAST_LIBERTY)
read_db $::env(ROUTED_ODB)
read_sdc $::env(DUTY_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ROUTED_SPEF)

# CHECKS
# An unclocked register or an unconstrained endpoint would leave a path out of
# the slack, so the script reports them and the caller fails on any.
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"

# SLACK
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    puts "$check $corner"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
  }
}
puts "worst over both corners"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# PATHS
report_checks -path_delay max -scenes slow -fields {slew cap} -digits 3
report_checks -path_delay min -scenes fast -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -violators

# CELLS
# Fill, decap and tap cells are left out of the count.
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set count 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[regexp {__(fill|decap|tapvpwrvgnd)_} [$master getName]]} {
    continue
  }
  incr count
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
puts "functional cells $count area [format %.1f $area]"
report_design_area
