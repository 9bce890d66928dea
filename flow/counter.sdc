current_design ready_counter

# ck: 32.768 kHz, rising at 0 and low for the shortest charge pulse of 200 ns, with the
# oscillator's cycle-to-cycle jitter at its stretch limit as uncertainty. the timing sessions set
# COUNTER_RANGE to fast to time the same logic at 1.024 MHz, whose low pulse is 20 ns and whose
# jitter limit is 1 % of the period
if {[info exists ::env(COUNTER_RANGE)] && $::env(COUNTER_RANGE) eq "fast"} {
  set period 977
  set low_pulse 20
  set uncertainty 10
} else {
  set period 30520
  set low_pulse 200
  set uncertainty 25
}
create_clock -name ck -period $period -waveform [list 0 [expr {$period - $low_pulse}]] [get_ports ck]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup $uncertainty [get_clocks ck]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {ck en fast}]
set_load 0.025 [get_ports {ready slot}]

# the range is set while en is low and held while the oscillator runs
set_input_delay -clock ck 0 [get_ports fast]
set_false_path -from [get_ports fast]

# en rises only while ck is low, and the first charge after it holds ck low for at least
# one charge pulse, so the clear is released 200 ns or more before the next ck rise. Removal is
# checked against a release at the ck rise itself, sooner than en can rise. The fall of en
# clears the flip-flops at once and is not timed.
set_input_delay -clock ck -max -rise [expr {$period - $low_pulse}] [get_ports en]
set_input_delay -clock ck -min -rise 0 [get_ports en]

# the refresh flag's flop takes the ck fall, and the first fall after en rises follows the first
# ck rise, so its recovery is checked one period later than the default edge
set_multicycle_path -setup 2 -from [get_ports en] -fall_to [get_clocks ck]
set_multicycle_path -hold 1 -from [get_ports en] -fall_to [get_clocks ck]

# half the period is left to the always-on logic that takes ready
set_output_delay -clock ck -max [expr {$period / 2}] [get_ports ready]
set_output_delay -clock ck -min 0 [get_ports ready]

# slot leaves the flag's flop at the ck fall and must settle at the divider before the ck rise
set_output_delay -clock ck -max 0 [get_ports slot]
set_output_delay -clock ck -min 0 [get_ports slot]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
