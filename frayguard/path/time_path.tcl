# SETTINGS

# sta takes no arguments after its command file, so the settings come from the environment
foreach name {FRAYGUARD_LIBERTY FRAYGUARD_NETLIST FRAYGUARD_SPEF FRAYGUARD_CLOCK_SLEW FRAYGUARD_SIDES
              FRAYGUARD_REPORTS} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
}
set reports $::env(FRAYGUARD_REPORTS)
set top registered_path

# DESIGN

read_liberty $::env(FRAYGUARD_LIBERTY)
read_verilog $::env(FRAYGUARD_NETLIST)
link_design $top
read_spef $::env(FRAYGUARD_SPEF)
if {[info exists ::env(FRAYGUARD_SDF_IN)]} {
    read_sdf $::env(FRAYGUARD_SDF_IN)
}

# CONSTRAINTS

create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $::env(FRAYGUARD_CLOCK_SLEW) [get_ports clk]
foreach {port level} $::env(FRAYGUARD_SIDES) {
    set_case_analysis $level [get_ports $port]
}

# the flops by the nets their outputs drive, since the mapper names their instances
proc driver_of {net} {
    set pins [get_pins -of_objects [get_nets $net] -filter "direction == output"]
    if {[llength $pins] != 1} {
        error "net $net has [llength $pins] drivers"
    }
    return [get_cells -of_objects $pins]
}
set capture [driver_of capture]
set capture_d [get_pins -of_objects $capture -filter "lib_pin_name == D"]

# REPORTS

proc report_json {file args} {
    sta::redirect_file_begin $file
    report_checks {*}$args -format json -digits 6
    sta::redirect_file_end
}
report_json [file join $reports worst.json] -path_delay max
report_json [file join $reports rise.json] -path_delay max -rise_to $capture_d
report_json [file join $reports fall.json] -path_delay max -fall_to $capture_d
puts "launch [get_full_name [driver_of launch]]"
puts "capture [get_full_name $capture]"
if {[info exists ::env(FRAYGUARD_SDF_OUT)]} {
    write_sdf -digits 6 $::env(FRAYGUARD_SDF_OUT)
}
