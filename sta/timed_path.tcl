# The reg-to-reg path of timed_path.v in OpenSTA; the caller sets library, netlist, period,
# clock_slew and sdf. Every figure is printed on a line of its own as "path: NAME VALUE" in ps.

read_liberty $library
read_verilog $netlist
link_design timed_path

# one clock, propagated through the clock gate
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $clock_slew [get_ports clk]

proc figures {stage} {
    # pin properties read no arrival before the first timing update, which a search forces
    find_timing_paths -path_delay max
    puts "path: $stage clock_arrival [get_property [get_pins capture/CLK] arrival_max_rise]"
    puts "path: $stage clock_slew [get_property [get_pins capture/CLK] slew_max_rise]"
    foreach edge {rise fall} {
        puts "path: $stage data_arrival_$edge [get_property [get_pins capture/D] arrival_max_$edge]"
        puts "path: $stage data_slew_$edge [get_property [get_pins capture/D] slew_max_$edge]"
        set ends [find_timing_paths -path_delay max -${edge}_to [get_pins capture/D]]
        if {[llength $ends] == 0} {
            puts "path: $stage slack_$edge none"
        } else {
            puts "path: $stage slack_$edge [get_property [lindex $ends 0] slack]"
        }
    }
}

puts "path: period $period"
figures library

# the path's delays through SDF and back
write_sdf -digits 4 $sdf
read_sdf $sdf
figures sdf
puts "path: done"
