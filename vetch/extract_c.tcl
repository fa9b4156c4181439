set cell $::env(CELL)
set netlist build/extracted/$cell.spice
if {[info exists ::env(NETLIST)]} {
    set netlist $::env(NETLIST)
}
# Make gives NETLIST relative to the bench root, so it is resolved before the cd below.
set netlist [file normalize $netlist]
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
ext2spice -o $netlist

# SORT CAPACITORS
# Magic writes the coupling capacitors in a different order on every run. They are sorted
# and renumbered so that the netlist, and with it the run fingerprint, stays the same.
set file [open $netlist]
set lines [split [read -nonewline $file] \n]
close $file
set capacitors [lsort [lmap line [lsearch -all -inline -regexp $lines {^C[0-9]+ }] {regsub {^C[0-9]+ } $line ""}]]
set file [open $netlist w]
foreach line [lsearch -all -inline -not -regexp $lines {^C[0-9]+ }] {
    if {$line eq ".ends"} {
        set number 0
        foreach capacitor $capacitors {
            puts $file "C$number $capacitor"
            incr number
        }
    }
    puts $file $line
}
close $file
quit -noprompt
