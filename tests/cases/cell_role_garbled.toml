name = "sky130_fd_sc_hd__dfxtp_1"
footprint = "sky130_fd_sc_hd__dfxtp"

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
role = "dta"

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

# Master latch is transparent while CLK is low; the slave holds IQ
[[storage]]
node = "a_466_413#"
value = "!((CLK&IQ)|(!CLK&D))"

[[storage]]
node = "a_634_159#"
value = "(CLK&IQ)|(!CLK&D)"

[[storage]]
node = "a_891_413#"
value = "IQ"

[[storage]]
node = "a_1059_315#"
value = "!IQ"
