foreach file $zeflop(order) {
  read_liberty $file
}
read_verilog $zeflop(verilog)
link_design register
foreach cell {ff0 ff1 ff2 ff3} {
  set lib_cell [get_lib_cells -of_objects [get_cells $cell]]
  puts "zeflop_link $cell [get_name [get_property $lib_cell library]]"
}
puts "zeflop_section power"
report_power -instances [get_cells ff*] -digits 9
puts "zeflop_end"
