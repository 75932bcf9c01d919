# SETTINGS

# yosys -c takes no arguments after its script, so the settings come from the environment
foreach name {FRAYGUARD_LIBERTY FRAYGUARD_PREFIX FRAYGUARD_NETLIST FRAYGUARD_RTL FRAYGUARD_TOP} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
}
set here [file dirname [file normalize [info script]]]
set library $::env(FRAYGUARD_LIBERTY)
set prefix $::env(FRAYGUARD_PREFIX)
set top $::env(FRAYGUARD_TOP)

# DESIGN

yosys read_liberty -lib $library
yosys read_verilog -DPREFIX=$prefix {*}$::env(FRAYGUARD_RTL)
yosys hierarchy -check -top $top

# without tribuf the three-state output becomes a plain wire with only a warning
yosys proc
yosys tribuf
yosys synth -top $top -flatten -noabc

# MAPPING

yosys dfflibmap -liberty $library
yosys techmap -D PREFIX=$prefix -map [file join $here tribuf_map.v] t:\$_TBUF_
yosys simplemap
yosys opt
yosys abc -g NAND,AOI3,XOR,MUX
yosys opt_clean
yosys techmap -D PREFIX=$prefix -map [file join $here cells_map.v]
yosys opt_clean -purge

# every cell must be one of the six
yosys select -assert-none t:* t:${prefix}__* %d
yosys stat
yosys write_verilog -noattr -noexpr -nohex -nodec $::env(FRAYGUARD_NETLIST)
