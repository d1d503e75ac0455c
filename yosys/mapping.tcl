if {$argc != 3} {
  error "usage: yosys -p \"tcl yosys/mapping.tcl LIBERTY KIT_LIBERTY OUT_FOLDER\""
}
lassign $argv liberty kit_liberty out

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
yosys dfflibmap -liberty $liberty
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

yosys stat -liberty $liberty -liberty $kit_liberty
yosys write_verilog -noattr [file join $out $top.v]
