proc zeflop_section {name} {
  puts "zeflop_section $name"
}

proc zeflop_read_design {} {
  global zeflop
  read_liberty $zeflop(liberty)
  read_verilog $zeflop(verilog)
  link_design register
}

# The clock is ideal, so its slews reach the CK pins only through set_clock_transition. D's
# measured slews are given at the port wired to FF0.D, and the load inverter's measured input
# capacitance at FF3.Q's port. The load is set before any report, because report_net after a
# second set_load on the port with the SPEF read still gave the first load.
proc zeflop_constrain {} {
  global zeflop
  create_clock -name clk -period $zeflop(period) [get_ports clk]
  set_clock_transition -rise $zeflop(clock_rise) [get_clocks clk]
  set_clock_transition -fall $zeflop(clock_fall) [get_clocks clk]
  set_input_transition -rise $zeflop(data_rise) [get_ports d]
  set_input_transition -fall $zeflop(data_fall) [get_ports d]
  set_input_delay 0 -clock clk [get_ports d]
  set_load -pin_load $zeflop(output_load) [get_ports q3]
}

proc zeflop_links {} {
  zeflop_section links
  foreach library [get_libs *] {
    puts "zeflop_library [get_name $library] [get_property $library filename]"
  }
  foreach cell [get_cells *] {
    set lib_cell [get_lib_cells -of_objects $cell]
    set library [get_property $lib_cell library]
    puts "zeflop_link [get_full_name $cell] [get_name $lib_cell] [get_name $library] [get_property $library filename]"
  }
}

proc zeflop_annotation {} {
  zeflop_section annotation
  report_parasitic_annotation
}

# CK-to-D paths, launched by the flop before each D
proc zeflop_paths {} {
  zeflop_section paths
  foreach flop {ff1 ff2 ff3} {
    foreach edge {rise fall} {
      puts "zeflop_path $flop/D $edge"
      report_checks -unconstrained -${edge}_to [get_pins $flop/D] -fields {slew cap} -digits 6
    }
  }
}

proc zeflop_loads {} {
  zeflop_section slews
  foreach flop {ff0 ff1 ff2 ff3} {
    report_slews -digits 9 $flop/D
  }
  zeflop_section nets
  foreach net {q0 q1 q2 q3} {
    puts "zeflop_net $net"
    report_net -digits 9 $net
  }
}
