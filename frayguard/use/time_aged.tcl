source [file join [file dirname [file normalize [info script]]] aged_corners.tcl]

# SETTINGS

# sta takes no arguments after its command file, so the settings come from the environment
foreach name {FRAYGUARD_KIT_LIBERTY FRAYGUARD_AGED_LIBERTY FRAYGUARD_NETLIST FRAYGUARD_TOP FRAYGUARD_SDC} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
}
set kit_library $::env(FRAYGUARD_KIT_LIBERTY)
set aged_libraries $::env(FRAYGUARD_AGED_LIBERTY)
set netlist $::env(FRAYGUARD_NETLIST)
set top $::env(FRAYGUARD_TOP)
set constraints $::env(FRAYGUARD_SDC)

# DESIGN

set corners [aged_corners::read_libraries $kit_library $aged_libraries]
aged_corners::link_netlist $netlist $top
aged_corners::check_cells $kit_library $aged_libraries
read_sdc $constraints

# REPORTS

foreach corner $corners {
    puts "\n=== corner $corner"
    foreach delay {max min} {
        report_checks -scenes $corner -path_delay $delay -group_path_count 100 -fields {slew cap} \
            -format full_clock_expanded -digits 6
    }
}
