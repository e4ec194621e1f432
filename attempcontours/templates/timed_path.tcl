# Timed flip-flop path
read_liberty {$liberty}
read_verilog {$netlist}
link_design $top

puts "@@ units"
report_units

# Constrain the path
create_clock -name clock -period $period [get_ports clock]
set_clock_transition $clock_slew [get_clocks clock]
set_input_transition $clock_slew [get_ports clock]
$case_analysis
set_load $wire_load [get_nets $net]

puts "@@ path rise"
report_checks -from $launch/$clock_pin -rise_to $capture/$data_pin -unconstrained -format full -fields {slew cap} -digits $digits
puts "@@ path fall"
report_checks -from $launch/$clock_pin -fall_to $capture/$data_pin -unconstrained -format full -fields {slew cap} -digits $digits
puts "@@ end"
