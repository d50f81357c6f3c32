# Routed meeda_seq at one corner, on parasitics extracted here

read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(ROUTED_SPEF)

read_sdc $::env(CONSTRAINTS)
set_propagated_clock [all_clocks]
read_spef $::env(ROUTED_SPEF)

puts "corner $::env(CORNER)"
report_parasitic_annotation
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

report_checks -path_delay max -group_path_count 5 -digits 4 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -digits 4 -fields {slew cap fanout}
