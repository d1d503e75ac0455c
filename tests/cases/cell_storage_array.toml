name = "sky130_fd_sc_hd__dfxtp_1"
footprint = "sky130_fd_sc_hd__dfxtp"
storage = [1]

[ff]
state = "IQ"
state_inverted = "IQ_N"
clocked_on = "CLK"
next_state = "D"

[[pin]]
name = "CLK"
direction = "input"
role = "clock"

[[pin]]
name = "D"
direction = "input"
role = "data"

[[pin]]
name = "Q"
direction = "output"
role = "output"
function = "IQ"

[[pg_pin]]
name = "VGND"
type = "primary_ground"

[[pg_pin]]
name = "VNB"
type = "pwell"

[[pg_pin]]
name = "VPB"
type = "nwell"

[[pg_pin]]
name = "VPWR"
type = "primary_power"

