name = "sky130_fd_sc_hd__edfxtp_1"
footprint = "sky130_fd_sc_hd__edfxtp"

[ff]
state = "IQ"
state_inverted = "IQ_N"
clocked_on = "CLK"
next_state = "(D&DE)|(IQ&!DE)"

[[pin]]
name = "CLK"
direction = "input"
role = "clock"

[[pin]]
name = "D"
direction = "input"
role = "data"

[[pin]]
name = "DE"
direction = "input"
role = "enable"

[[pin]]
name = "Q"
direction = "output"
role = "output"
function = "IQ"
