name = "sky130_fd_sc_hd__sdfxtp_1"
footprint = "sky130_fd_sc_hd__sdfxtp"

[ff]
state = "IQ"
state_inverted = "IQ_N"
clocked_on = "CLK"
next_state = "(D&!SCE)|(SCD&SCE)"

[[pin]]
name = "CLK"
direction = "input"
role = "clock"

[[pin]]
name = "D"
direction = "input"
role = "data"

[[pin]]
name = "SCD"
direction = "input"
role = "scan_data"

[[pin]]
name = "SCE"
direction = "input"
role = "scan_enable"

[[pin]]
name = "Q"
direction = "output"
role = "output"
function = "IQ"
