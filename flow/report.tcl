# Slack of the routed design at one library corner: LIB and RESULTS from the environment.
# The parasitics are the flow's own OpenRCX extraction of the route.
read_liberty $::env(LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# Outputs that drive nothing (a full adder's unused sum or carry) have no wire to extract,
# so only drivers with a load count as missing parasitics.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set loaded 0
set dangling 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} { continue }
  set net [get_nets -quiet -of_objects [get_pins -quiet $name]]
  if {$net ne "" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
    incr loaded
  } else {
    incr dangling
  }
}
puts "unannotated_loaded_drivers = $loaded"
puts "unannotated_dangling_drivers = $dangling"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4

report_checks -path_delay max -group_path_count 10 -endpoint_path_count 1 -format end
report_checks -path_delay min -group_path_count 10 -endpoint_path_count 1 -format end
report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 1
