namespace eval aged_corners {
    # port (1110) or timing group (1111) of a linked cell missing from its corner's cell
    variable stop_warnings {1110 1111}
}

# CORNERS

# sky130_fd_sc_hd__tt_025C_1v80_nbti30 gives the corner tt_025C_1v80_nbti30
proc aged_corners::corner_name {path} {
    set channel [open $path]
    if {[file extension $path] eq ".gz"} {
        zlib push gunzip $channel
    }
    set library ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*library\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> library]} {
            break
        }
    }
    close $channel
    set split [string last "__" $library]
    if {$split < 0} {
        error "cannot name a corner after the library \"$library\" of $path"
    }
    return [string range $library [expr {$split + 2}] end]
}

proc aged_corners::corners {aged_libraries} {
    set names {}
    foreach path $aged_libraries {
        set name [corner_name $path]
        if {$name in $names} {
            error "two aged libraries would make corner $name: $aged_libraries"
        }
        lappend names $name
    }
    if {$names eq {}} {
        error "no aged library given"
    }
    return $names
}

# MESSAGES

# OpenSTA prints its warnings through the report, so a string redirect holds them. They are
# printed again after the capture, so that the log of the run keeps them.
proc aged_corners::capture {script} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $script} result options]
    set messages [sta::redirect_string_end]
    puts -nonewline $messages
    if {$failed} {
        return -options $options $result
    }
    return $messages
}

proc aged_corners::check_messages {messages step} {
    variable stop_warnings
    set found {}
    foreach line [split $messages "\n"] {
        if {[regexp {^Warning (\d+):} $line -> id] && $id in $stop_warnings} {
            lappend found $line
        }
    }
    if {$found ne {}} {
        error "stopped after $step: OpenSTA matched a cell of the kit's library to an aged cell\
               with a port or timing group missing, and would time that part fresh\n[join $found \n]"
    }
}

# READ AND LINK

proc aged_corners::read_libraries {kit_library aged_libraries} {
    foreach path [concat [list $kit_library] $aged_libraries] {
        if {![file readable $path]} {
            error "Liberty file $path cannot be read"
        }
    }
    set names [corners $aged_libraries]
    define_corners {*}$names

    # The kit goes first, so that every instance links to the kit's cell and the aged cell times it.
    # With more than one corner OpenSTA 3.1 wants -corner on every read_liberty (error 103), so the
    # kit is read into each corner, and each read after the first warns 1140.
    set messages [capture {
        foreach corner $names path $aged_libraries {
            read_liberty -corner $corner $kit_library
            read_liberty -corner $corner $path
        }
    }]
    check_messages $messages "reading the libraries"
    return $names
}

proc aged_corners::link_netlist {netlist top} {
    if {![file readable $netlist]} {
        error "netlist $netlist cannot be read"
    }
    set messages [capture {
        read_verilog $netlist
        link_design $top
    }]
    check_messages $messages "linking $top"
}

# CELL CHECK

proc aged_corners::library_of {path} {
    set wanted [file normalize $path]
    foreach library [get_libs *] {
        if {[file normalize [get_property $library filename]] eq $wanted} {
            return $library
        }
    }
    error "no library read from $path"
}

proc aged_corners::check_cells {kit_library aged_libraries} {
    set kit_file [file normalize $kit_library]
    set aged [dict create]
    foreach path $aged_libraries {
        dict set aged [corner_name $path] [library_of $path]
    }

    set problems {}
    set foreign [dict create]
    set missing [dict create]
    foreach instance [get_cells -hierarchical *] {
        if {[get_property $instance is_hierarchical]} {
            continue
        }
        set name [get_full_name $instance]
        set cell [get_lib_cells -quiet -of_objects $instance]
        if {$cell eq "" || $cell eq "NULL"} {
            lappend problems "instance $name of [get_property $instance ref_name] has no Liberty cell"
            continue
        }
        set cell_name [get_name $cell]
        set linked [file normalize [get_property [get_property $cell library] filename]]
        if {$linked ne $kit_file} {
            dict lappend foreign $linked $name
        }
        dict for {corner library} $aged {
            if {[$library find_liberty_cell $cell_name] eq "NULL"} {
                dict lappend missing "$cell_name $corner" $name
            }
        }
    }

    dict for {file instances} $foreign {
        lappend problems "instances link to cells of $file rather than of the kit's library\
                          ([llength $instances] in the design: [join [lrange $instances 0 4] {, }]).\
                          That library was read before the kit's, and with the kit read after it\
                          OpenSTA times them fresh. Read the kit's library first"
    }
    dict for {key instances} $missing {
        lassign $key cell_name corner
        lappend problems "$cell_name is missing from the aged library of corner $corner, where\
                          OpenSTA would time its instances fresh without a warning\
                          ([llength $instances] in the design: [join [lrange $instances 0 4] {, }])"
    }
    if {$problems ne {}} {
        error "stopped after linking:\n[join $problems \n]"
    }
}
