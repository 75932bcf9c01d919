# SETTINGS

foreach name {FRAYGUARD_KIT_LIBERTY FRAYGUARD_RTL FRAYGUARD_TOP FRAYGUARD_NETLIST} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
}
set kit_library $::env(FRAYGUARD_KIT_LIBERTY)
set top $::env(FRAYGUARD_TOP)

# abc takes the smallest drive that fits, often one the aged libraries lack, so the cells given
# here are kept out of the mapping
set dont_use {}
if {[info exists ::env(FRAYGUARD_DONT_USE)]} {
    foreach cell $::env(FRAYGUARD_DONT_USE) {
        lappend dont_use -dont_use $cell
    }
}

# MAPPING

foreach source $::env(FRAYGUARD_RTL) {
    yosys read_verilog $source
}
yosys synth -flatten -top $top
yosys dfflibmap -liberty $kit_library {*}$dont_use
yosys abc -liberty $kit_library {*}$dont_use
yosys opt_clean -purge
yosys stat -liberty $kit_library
yosys write_verilog -noattr -noexpr $::env(FRAYGUARD_NETLIST)
