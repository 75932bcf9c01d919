# SETTINGS

foreach name {FRAYGUARD_LIBERTY FRAYGUARD_PREFIX FRAYGUARD_NETLIST FRAYGUARD_RTL FRAYGUARD_TOP} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
}
set here [file dirname [file normalize [info script]]]
set prefix $::env(FRAYGUARD_PREFIX)
set top $::env(FRAYGUARD_TOP)

# REFERENCE: THE RTL WITH THE CELL TABLE'S FUNCTIONS

yosys read_verilog -DPREFIX=$prefix [file join $here cells.v] {*}$::env(FRAYGUARD_RTL)
yosys hierarchy -check -top $top
yosys proc
yosys flatten
yosys tribuf
yosys opt_clean
yosys rename $top gold
yosys design -stash gold

# MAPPED NETLIST WITH THE FUNCTIONS OF THE WRITTEN LIBRARY

yosys read_liberty $::env(FRAYGUARD_LIBERTY)
yosys read_verilog $::env(FRAYGUARD_NETLIST)
yosys hierarchy -check -top $top
yosys proc
yosys flatten
yosys tribuf
yosys opt_clean
yosys rename $top gate
yosys design -stash gate

# PROOF

# the floating output as 0, then as 1: an enable of the wrong sense fails one of them
foreach float {0 1} {
    yosys design -reset
    yosys design -copy-from gold -as gold gold
    yosys design -copy-from gate -as gate gate
    yosys techmap -D FLOAT=1'b$float -map [file join $here tribuf_proof.v] t:\$tribuf
    yosys opt_clean
    yosys equiv_make gold gate equiv
    yosys hierarchy -top equiv
    yosys async2sync
    yosys equiv_simple -seq 4
    yosys equiv_induct -seq 4
    yosys equiv_status -assert
}
