foreach name {LIBERTY NETLIST TOP CLOCK_PIN DATA_PIN CLOCK_SLEW DATA_SLEW} {
  if {![info exists ::env($name)]} {
    puts stderr "constraint_at.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# IDEAL CLOCK AND DRIVEN DATA
create_clock -name clock -period 100 [get_ports $::env(CLOCK_PIN)]
set_clock_transition $::env(CLOCK_SLEW) [get_clocks clock]
set_input_transition $::env(DATA_SLEW) [get_ports $::env(DATA_PIN)]
set_input_delay 0 -clock clock [get_ports $::env(DATA_PIN)]

# CHECKS
foreach edge {rise fall} {
  foreach {check path} {setup max hold min} {
    puts "check $check $edge"
    report_checks -${edge}_from [get_ports $::env(DATA_PIN)] -path_delay $path -format full -digits 6
  }
}
