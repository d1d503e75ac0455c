source [file join [file dirname [info script]] register_common.tcl]

zeflop_read_design
read_spef $zeflop(spef)
zeflop_constrain
set_power_activity -input_ports [get_ports d] -activity $zeflop(activity) -duty 0.5

# A power result is not refreshed by later constraints, so it is reported only now
zeflop_section power
report_power -instances [get_cells ff*] -digits 9

zeflop_paths
zeflop_loads
zeflop_links
zeflop_annotation
if {$zeflop(sdf) != ""} {
  write_sdf -digits 6 -no_timestamp -no_version $zeflop(sdf)
}
puts "zeflop_end"
