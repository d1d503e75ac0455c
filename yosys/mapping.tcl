if {$argc != 3} {
  error "usage: yosys -p \"tcl yosys/mapping.tcl LIBERTY\[,LIBERTY...\] KIT_LIBERTY OUT_FOLDER\""
}
lassign $argv liberty_list kit_liberty out
set liberties [split $liberty_list ,]
set liberty_options {}
foreach liberty $liberties { lappend liberty_options -liberty $liberty }

set root [file dirname [file dirname [file normalize [info script]]]]
set design [file join $root tests cases counter_register.v]
set top counter_register
set state_bits 8
set register_bits 4
set flop sky130_fd_sc_hd__dfxtp_1

# Generic state elements, word level and fine grained
set generic_state {
  t:$ff t:$dff t:$dffe t:$adff t:$adffe t:$aldff t:$aldffe t:$sdff t:$sdffe t:$sdffce
  t:$dffsr t:$dffsre t:$dlatch t:$adlatch t:$dlatchsr t:$sr
  t:$_FF_ t:$_DFF_* t:$_DFFE_* t:$_DFFSR_* t:$_DFFSRE_* t:$_SDFF_* t:$_SDFFE_* t:$_SDFFCE_*
  t:$_ALDFF_* t:$_ALDFFE_* t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*
}

file mkdir $out

# SYNTHESIS
yosys read_verilog $design
yosys synth -flatten -top $top
yosys select -assert-count $state_bits {*}$generic_state

# MAPPING
# With several files dfflibmap picks one cell by its own rule: fewest pins, a non-inverting output, least area
yosys dfflibmap {*}$liberty_options
set chosen {}
foreach liberty $liberties {
  set file [open $liberty]
  set text [read $file]
  close $file
  foreach {match name} [regexp -all -inline {\ycell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text] {
    set count [lindex [yosys tee -q -s result.string select -count t:$name] 0]
    if {$count > 0} { lappend chosen "$name for $count flops" }
  }
}
if {[llength $chosen] == 0} { error "dfflibmap chose no cell of $liberty_list" }
puts "dfflibmap chose [join $chosen {, }]"

# The lpflow power-gating cells are kept out of the logic, as the kit's OpenLane setup does
yosys abc -liberty $kit_liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys opt_clean

# CHECKS
yosys select -assert-count $state_bits t:$flop
yosys select -assert-none {*}$generic_state
yosys select -assert-none t:\$*

# A clock, data or output sense unlike the design's puts an inverter between a port and the cell
yosys select -assert-count $state_bits w:clk %x:+\[CLK\] t:$flop %i
yosys select -assert-count $register_bits w:d %x:+\[D\] t:$flop %i
yosys select -assert-count $state_bits w:q w:count %u %x:+\[Q\] t:$flop %i

yosys stat {*}$liberty_options -liberty $kit_liberty
yosys write_verilog -noattr [file join $out $top.v]
