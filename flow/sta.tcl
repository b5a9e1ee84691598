# worst slacks of the routed elba_cal at one library corner, 5% derate from the SDC
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(SPEF)

# the command gives seconds
puts "setup_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
