read_liberty $::env(COUNTER_LIB)
read_db $::env(COUNTER_RESULTS)/6_final.odb
read_spef $::env(COUNTER_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(COUNTER_SDC)

report_checks -path_delay max -fields {slew cap input_pins} -format full_clock_expanded -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -format full_clock_expanded -digits 3
report_checks -path_group asynchronous -path_delay min_max -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators -digits 3
check_setup -verbose

# an unconstrained design reports an infinite slack
foreach {name delay} {worst_setup_ns max worst_hold_ns min} {
  set slack [sta::worst_slack -$delay]
  if {abs($slack) > 1e6} {
    error "$name: no constrained path"
  }
  puts "$name = [format %.3f $slack]"
}
