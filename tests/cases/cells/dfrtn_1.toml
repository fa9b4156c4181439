name = "sky130_fd_sc_hd__dfrtn_1"
kind = "flip_flop"
clock = "CLK_N"
inputs = ["CLK_N", "D", "RESET_B"]
outputs = ["Q"]
supplies = { VPWR = "primary_power", VGND = "primary_ground", VPB = "nwell", VNB = "pwell" }
ports = ["CLK_N", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]   # order of the kit's .subckt

# Captured on the fall of CLK_N, and RESET_B low clears the state whatever the clock does
[ff]
state = ["IQ", "IQ_N"]
clocked_on = "!CLK_N"
next_state = "D"
clear = "!RESET_B"

[functions]
Q = "IQ"

# Delay arcs: the falling clock makes Q follow D, and RESET_B falling clears Q
[[delay]]
pin = "Q"
related_pin = "CLK_N"
timing_type = "falling_edge"
timing_sense = "non_unate"
data = "D"

[[delay]]
pin = "Q"
related_pin = "RESET_B"
timing_type = "clear"
timing_sense = "positive_unate"
data = "RESET_B"

# Constraint arcs: D against the falling clock while the clear is released
[[constraint]]
pin = "D"
related_pin = "CLK_N"
types = ["setup_falling", "hold_falling"]
output = "Q"
when = "RESET_B"
