# Worst slacks of the routed logic at one library, on its extracted parasitics
# (cacrel/flow.py sets the environment)
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set sta_recovery_removal_checks_enabled 1

# Constraints
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Every driver of a loaded net must carry parasitics; the clock tree's dummy loads drive none
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set bare 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set net [[get_pins $name] net]
  if {$net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
    puts "unannotated loaded driver $name"
    incr bare
  }
}
puts "unannotated loaded drivers $bare"

# Slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 2 -digits 3
report_checks -path_delay min -group_path_count 2 -digits 3
puts "timing done"
