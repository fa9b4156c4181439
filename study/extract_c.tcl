# Extracts sky130_fd_sc_hd__dfxtp_4 with C only into build/extracted/sky130_fd_sc_hd__dfxtp_4.spice
set cell sky130_fd_sc_hd__dfxtp_4
file mkdir build/extracted
cd build/extracted

load $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/$cell.mag
select top cell

extract path .
extract do capacitance
extract no resistance
extract all

ext2spice format ngspice
ext2spice scale off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice -o $cell.spice
quit -noprompt
