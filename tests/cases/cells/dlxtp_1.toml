name = "sky130_fd_sc_hd__dlxtp_1"
kind = "latch"
clock = "GATE"
inputs = ["D", "GATE"]
outputs = ["Q"]
supplies = { VPWR = "primary_power", VGND = "primary_ground", VPB = "nwell", VNB = "pwell" }
ports = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]   # order of the kit's .subckt

# Transparent while GATE is high; the fall of GATE closes it
[latch]
state = ["IQ", "IQ_N"]
enable = "GATE"
data_in = "D"

[functions]
Q = "IQ"

# Delay arcs: D passes to Q while the latch is open, and the opening edge carries the stored D to Q
[[delay]]
pin = "Q"
related_pin = "D"
timing_type = "combinational"
timing_sense = "positive_unate"
data = "D"

[[delay]]
pin = "Q"
related_pin = "GATE"
timing_type = "rising_edge"
timing_sense = "non_unate"
data = "D"

# Constraint arcs: D against the closing edge
[[constraint]]
pin = "D"
related_pin = "GATE"
types = ["setup_falling", "hold_falling"]
output = "Q"
