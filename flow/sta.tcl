# Worst setup and hold slack of the routed controller at one corner, with a 5% derate.
# Env: LIB (Liberty of the corner), ODB, SPEF, SDC. OpenSTA works in seconds; printed in ns.
read_db $::env(ODB)
read_liberty $::env(LIB)
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "setup_slack_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "hold_slack_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"
