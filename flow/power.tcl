# Power of the routed logic at the typical library, with the switching activity of a
# gate-level run of one conversion (cacrel/flow.py sets the environment)
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
report_activity_annotation
report_power -digits 6
puts "power done"
