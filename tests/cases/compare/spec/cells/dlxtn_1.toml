# Cell list of the comparison tests: vetch compare reads only the name
name = "sky130_fd_sc_hd__dlxtn_1"
