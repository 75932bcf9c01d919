# SETTINGS

# sta takes no arguments after its command file, so the settings come from the environment
foreach name {FRAYGUARD_LIBERTY FRAYGUARD_NETLIST FRAYGUARD_SPEF FRAYGUARD_CLOCK_SLEW FRAYGUARD_HELD
              FRAYGUARD_REPORTS FRAYGUARD_TOP FRAYGUARD_LAUNCH FRAYGUARD_CAPTURE} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
}
set reports $::env(FRAYGUARD_REPORTS)

# DESIGN

read_liberty $::env(FRAYGUARD_LIBERTY)
read_verilog $::env(FRAYGUARD_NETLIST)
link_design $::env(FRAYGUARD_TOP)
read_spef $::env(FRAYGUARD_SPEF)
if {[info exists ::env(FRAYGUARD_SDF_IN)]} {
    read_sdf $::env(FRAYGUARD_SDF_IN)
}

# CONSTRAINTS

# the clock is the launch flop's CLK net, which the caller has checked is a port
proc driver_of {net} {
    set pins [get_pins -of_objects [get_nets $net] -filter "direction == output"]
    if {[llength $pins] != 1} {
        error "net $net has [llength $pins] drivers"
    }
    return [get_cells -of_objects $pins]
}
set launch [driver_of $::env(FRAYGUARD_LAUNCH)]
set capture [driver_of $::env(FRAYGUARD_CAPTURE)]
set launch_clk [get_pins -of_objects $launch -filter "lib_pin_name == CLK"]
set capture_d [get_pins -of_objects $capture -filter "lib_pin_name == D"]
set clock_net [get_nets -of_objects $launch_clk]

create_clock -name clk -period 10 [get_ports [get_full_name $clock_net]]
set_propagated_clock [all_clocks]
set_input_transition $::env(FRAYGUARD_CLOCK_SLEW) [get_ports [get_full_name $clock_net]]
foreach {port level} $::env(FRAYGUARD_HELD) {
    set_case_analysis $level [get_ports $port]
}

# REPORTS

# text reports, since the JSON report rounds arrivals to about 1 ps whatever -digits says
proc report_text {file args} {
    sta::redirect_file_begin $file
    report_checks {*}$args -path_delay max -format full_clock_expanded -digits 6 -fields {input_pins}
    sta::redirect_file_end
}
report_text [file join $reports rise.txt] -from $launch_clk -rise_to $capture_d
report_text [file join $reports fall.txt] -from $launch_clk -fall_to $capture_d
puts "launch [get_full_name $launch]"
puts "capture [get_full_name $capture]"
if {[info exists ::env(FRAYGUARD_SDF_OUT)]} {
    write_sdf -digits 6 $::env(FRAYGUARD_SDF_OUT)
}
