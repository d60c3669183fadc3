# Final timing of the routed block at one Liberty corner, alone in its session:
#   openroad -no_init -exit corner_timing.tcl, with KREMONO_CORNER, _LIB, _ODB, _SDC and _SPEF set.
# The project's SDC (with its 5% derate) on the flow's 6_final.odb and the flow's extracted 6_final.spef.
read_liberty $::env(KREMONO_LIB)
read_db $::env(KREMONO_ODB)
read_sdc $::env(KREMONO_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(KREMONO_SPEF)

puts "corner $::env(KREMONO_CORNER)"
puts "liberty $::env(KREMONO_LIB)"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
# the figures: worst max-delay (setup, recovery) and min-delay (hold, removal) slack over all path groups
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
