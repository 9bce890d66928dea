read_db $::env(COUNTER_RESULTS)/6_final.odb
puts "antenna_violations = [check_antennas -report_file $::env(COUNTER_OUT)/antenna.rpt]"
