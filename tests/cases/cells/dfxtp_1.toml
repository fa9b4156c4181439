name = "sky130_fd_sc_hd__dfxtp_1"
kind = "flip_flop"
clock = "CLK"
inputs = ["CLK", "D"]
outputs = ["Q"]
supplies = { VPWR = "primary_power", VGND = "primary_ground", VPB = "nwell", VNB = "pwell" }
ports = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]   # order of the kit's .subckt

[ff]
state = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "D"

[functions]
Q = "IQ"

# Delay arcs: the clock edge makes Q follow the state captured from D
[[delay]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
data = "D"

# Constraint arcs: D against the rising clock
[[constraint]]
pin = "D"
related_pin = "CLK"
types = ["setup_rising", "hold_rising"]
output = "Q"
