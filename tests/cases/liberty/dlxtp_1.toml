name = "sky130_fd_sc_hd__dlxtp_1"
kind = "latch"
clock = "GATE"
inputs = ["D", "GATE"]
outputs = ["Q"]
supplies = { VPWR = "primary_power", VGND = "primary_ground", VPB = "nwell", VNB = "pwell" }
ports = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]

# Transparent while GATE is high, so D is checked against the falling GATE
[latch]
state = ["IQ", "IQ_N"]
enable = "GATE"
data_in = "D"

[functions]
Q = "IQ"
