name = "sky130_fd_sc_hd__dfrtp_1"
kind = "flip_flop"
clock = "CLK"
inputs = ["CLK", "D", "RESET_B"]
outputs = ["Q"]
supplies = { VPWR = "primary_power", VGND = "primary_ground", VPB = "nwell", VNB = "pwell" }
ports = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]

[ff]
state = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"

[functions]
Q = "IQ"
