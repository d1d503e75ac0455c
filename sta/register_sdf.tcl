source [file join [file dirname [info script]] register_common.tcl]

zeflop_read_design
read_sdf $zeflop(sdf)
zeflop_constrain
zeflop_section sdf
report_annotated_delay
zeflop_paths
zeflop_links
puts "zeflop_end"
