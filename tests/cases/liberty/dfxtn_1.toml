name = "sky130_fd_sc_hd__dfxtn_1"
kind = "flip_flop"
clock = "CLK"
inputs = ["CLK", "D"]
outputs = ["Q"]
supplies = { VPWR = "primary_power", VGND = "primary_ground", VPB = "nwell", VNB = "pwell" }
ports = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]

# A flip-flop the kit does not hold, captured on the falling CLK
[ff]
state = ["IQ", "IQ_N"]
clocked_on = "!CLK"
next_state = "D"

[functions]
Q = "IQ"

# Delay arcs
[[delay]]
pin = "Q"
related_pin = "CLK"
timing_type = "falling_edge"
timing_sense = "non_unate"
data = "D"

# Constraint arcs: D against the falling clock
[[constraint]]
pin = "D"
related_pin = "CLK"
types = ["setup_falling", "hold_falling"]
output = "Q"
