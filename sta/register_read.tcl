source [file join [file dirname [info script]] register_common.tcl]

zeflop_read_design
read_spef $zeflop(spef)
zeflop_links
zeflop_annotation
puts "zeflop_end"
