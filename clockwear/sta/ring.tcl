# sta_settings.tcl is written into the working folder by clockwear.ring.sta, with times in ns and
# capacitances in pF
source sta_settings.tcl

# design
read_liberty $liberty
read_verilog $verilog
link_design ring
read_spef $spef
if {$sdf ne ""} {
  read_sdf $sdf
}
set_cmd_units -time ns -capacitance pF

# constraints
set_case_analysis $run_level [get_ports $enable_port]
# OpenSTA merges the slews of every arc into a pin, so the enable arcs are disabled as well as held constant
foreach instance $stages {
  set_disable_timing -from $enable_pin -to $output_pin [get_cells $instance]
}
set_input_transition -rise $ring_in_slew(rise) [get_ports $ring_in]
set_input_transition -fall $ring_in_slew(fall) [get_ports $ring_in]
set_load -rise $ring_out_load(rise) [get_ports $ring_out]
set_load -fall $ring_out_load(fall) [get_ports $ring_out]
set_load $buffer_out_load [get_ports $buffer_out]

# wire of every ring net
foreach net $ring_nets {
  puts "clockwear-net $net"
  report_net -digits 9 $net
  puts "clockwear-net-end $net"
}

# ring arc of every instance
proc report_arc {instance from to} {
  puts "clockwear-dcalc $instance $from $to"
  report_dcalc -from [get_pins $instance/$from] -to [get_pins $instance/$to] -digits 9
  puts "clockwear-dcalc-end $instance"
}
foreach instance $stages {
  report_arc $instance $ring_pin $output_pin
}
report_arc $buffer $buffer_pin $buffer_output

# arrival at ring_out for each edge of ring_in
# OpenSTA 3.1.0 crashed when a result of find_timing_paths was read after a second call, so each result is
# read before the next call
foreach edge {rise fall} {
  set ends [find_timing_paths -unconstrained -${edge}_from [get_ports $ring_in] -to [get_ports $ring_out]]
  foreach end $ends {
    set path [$end path]
    set start [$path start_path]
    puts [format "clockwear-arrival %s %s %s %s %s %.12g" $edge [get_full_name [$start pin]] [$start edge] \
            [get_full_name [$path pin]] [$path edge] [sta::time_sta_ui [$path arrival]]]
  }
}

# annotation
if {$sdf ne ""} {
  puts "clockwear-annotation"
  report_annotated_delay -cell -report_unannotated
  puts "clockwear-annotation-end"
}
puts "clockwear-done"
