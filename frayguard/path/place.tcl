# SETTINGS

# openroad takes no arguments after its script, so the settings come from the environment
foreach name {FRAYGUARD_TECH_LEF FRAYGUARD_CELL_LEF FRAYGUARD_LIBERTY FRAYGUARD_NETLIST FRAYGUARD_PLATFORM
              FRAYGUARD_SPEF FRAYGUARD_DEF FRAYGUARD_TOP} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
}
set platform $::env(FRAYGUARD_PLATFORM)
set top $::env(FRAYGUARD_TOP)

# DESIGN

# one thread, since the corners run side by side
set_thread_count 1
read_lef $::env(FRAYGUARD_TECH_LEF)
read_lef $::env(FRAYGUARD_CELL_LEF)
read_liberty $::env(FRAYGUARD_LIBERTY)
read_verilog $::env(FRAYGUARD_NETLIST)
link_design $top

# FLOORPLAN AND PLACEMENT

initialize_floorplan -utilization 30 -aspect_ratio 1 -core_space 4 -site unithd
source [file join $platform make_tracks.tcl]
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.5
detailed_placement
check_placement

# ROUTING AND PARASITICS

# the sky130hd platform's layer RC; hdll sits on the same metal stack
source [file join $platform setRC.tcl]
set_routing_layers -signal met1-met5 -clock met1-met5
global_route
estimate_parasitics -global_routing -spef_file $::env(FRAYGUARD_SPEF)
write_def $::env(FRAYGUARD_DEF)
