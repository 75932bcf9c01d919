namespace eval aged_corners {
    # port (1110) or timing group (1111) of a linked cell missing from its corner's cell
    variable stop_warnings {1110 1111}
    variable digits 6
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

proc aged_corners::stop_lines {messages} {
    variable stop_warnings
    set found {}
    foreach line [split $messages "\n"] {
        if {[regexp {^Warning (\d+):} $line -> id] && $id in $stop_warnings} {
            lappend found $line
        }
    }
    return $found
}

proc aged_corners::check_messages {messages step} {
    set found [stop_lines $messages]
    if {$found ne {}} {
        error "stopped after $step: OpenSTA paired a linked cell with a cell of the corner that\
               lacks one of its ports or timing groups, and would time that part with another\
               library\n[join $found \n]"
    }
}

# READ AND LINK

# Edges of the timing groups from one pin to another in one role, whatever their conditions
proc aged_corners::group_shapes {cell from to role} {
    set shapes {}
    foreach set [$cell timing_arc_sets] {
        if {[get_name [$set from]] ne $from || [get_name [$set to]] ne $to || [$set role] ne $role} {
            continue
        }
        set edges {}
        foreach arc [$set timing_arcs] {
            lappend edges "[$arc from_edge_name]/[$arc to_edge_name]"
        }
        lappend shapes [lsort $edges]
    }
    return [lsort $shapes]
}

# A 1111 of the kit's read that the aged read after it clears: the cell is one the aged library
# holds, and the linked cell and the kit's differ in that group by when and sdf_cond alone.
proc aged_corners::cleared_by_aged_read {line kit aged} {
    if {![regexp {^Warning 1111: cell [^/ ]+/(\S+) (\S+) -> (\S+) timing group (.+) not found in cell } \
              $line -> cell_name from to role]} {
        return 0
    }
    set linked [sta::find_liberty_cell $cell_name]
    set kit_cell [$kit find_liberty_cell $cell_name]
    if {[$aged find_liberty_cell $cell_name] eq "NULL" || $linked eq "NULL" || $kit_cell eq "NULL"} {
        return 0
    }
    return [expr {[group_shapes $linked $from $to $role] eq [group_shapes $kit_cell $from $to $role]}]
}

proc aged_corners::read_libraries {kit_library aged_libraries} {
    foreach path [concat [list $kit_library] $aged_libraries] {
        if {![file readable $path]} {
            error "Liberty file $path cannot be read"
        }
    }
    set names [corners $aged_libraries]
    define_corners {*}$names

    # OpenSTA links an instance to the first library read that holds its cell. The first aged
    # library therefore goes first, so that each corner pairs our cells with our cells: the kit's
    # hd xor2_1 and mux2_1 carry no when or sdf_cond on their non-unate arcs, and OpenSTA pairs no
    # timing group across a difference in condition.
    set first_corner [lindex $names 0]
    set messages [capture {read_liberty -corner $first_corner [lindex $aged_libraries 0]}]
    check_messages $messages "reading the first aged library"

    # The kit goes into every corner, because a linked cell with no cell at a corner stops the link
    # (error 1112) before check_cells can name it. The aged library read after the kit times the
    # cells it holds in that corner (each read after the first warns 1140).
    foreach corner $names path $aged_libraries {
        set kit_messages [capture {read_liberty -corner $corner $kit_library}]
        set messages [capture {read_liberty -corner $corner $path}]

        # The kit's unconditioned groups of a conditioned linked cell warn 1111, and the aged read
        # pairs the cell anew. Any other 1111 of the kit's read stops the run, because it shows a
        # group or an edge that our library lacks or adds, which no other pairing reveals.
        set kit [lindex [libraries_of $kit_library] end]
        set aged [lindex [libraries_of $path] end]
        set found {}
        foreach line [stop_lines $kit_messages] {
            if {![cleared_by_aged_read $line $kit $aged]} {
                lappend found $line
            }
        }
        if {$found ne {}} {
            error "stopped after reading the kit's library into corner $corner: the lines below\
                   name a port or timing group that the kit's cell and ours do not share, or a\
                   cell that $path does not hold, and OpenSTA would time that part with another\
                   library\n[join $found \n]"
        }
        check_messages $messages "reading $path into corner $corner"
    }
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

# LIBRARIES

# Each read of a file makes a library of its own, in the order read
proc aged_corners::libraries_of {path} {
    set wanted [file normalize $path]
    set found {}
    foreach library [get_libs *] {
        if {[file normalize [get_property $library filename]] eq $wanted} {
            lappend found $library
        }
    }
    if {$found eq {}} {
        error "no library read from $path"
    }
    return $found
}

proc aged_corners::file_of {library} {
    return [file normalize [get_property $library filename]]
}

# TIMING LIBRARY OF A CELL

# report_dcalc heads every arc with the library that the instance links to, whatever library times
# it. So the report of the linked arc at the corner is compared with the report of the matching arc
# of each other library read, whose own tables time it. A match with none leaves the linked cell's
# own tables.
proc aged_corners::timing_files {edge arc cell scene min_max} {
    set linked [report_timing_arc $edge $arc $scene $min_max]
    set key [arc_key $cell $arc]
    set found {}
    foreach {library other} [other_cells $cell] {
        set other_arc [find_arc $other $key]
        if {$other_arc ne "" && [report_timing_arc $edge $other_arc $scene $min_max] eq $linked} {
            lappend found [file_of $library]
        }
    }
    if {$found eq {}} {
        lappend found [file_of [get_property $cell library]]
    }
    return [lsort -unique $found]
}

# library and cell of every other library read that holds a cell of this name
proc aged_corners::other_cells {cell} {
    set link_library [get_property $cell library]
    set found {}
    foreach library [get_libs *] {
        if {$library eq $link_library} {
            continue
        }
        set other [$library find_liberty_cell [get_name $cell]]
        if {$other ne "NULL" && $other ne ""} {
            lappend found $library $other
        }
    }
    return $found
}

proc aged_corners::report_timing_arc {edge arc scene min_max} {
    variable digits
    return [sta::report_delay_calc_cmd $edge $arc $scene $min_max $digits]
}

# pins, role, when, sdf_cond and edges, which OpenSTA compares to pair two arcs
proc aged_corners::arc_key {cell arc} {
    foreach set [$cell timing_arc_sets] {
        if {$arc in [$set timing_arcs]} {
            return [list [get_name [$set from]] [get_name [$set to]] [$set role] [$set when] \
                        [$set sdf_cond] [$arc from_edge_name] [$arc to_edge_name]]
        }
    }
    error "timing arc $arc not found in [get_name $cell]"
}

# setup arc CLK rise to D fall when B
proc aged_corners::arc_name {key} {
    lassign $key from to role when sdf_cond from_edge to_edge
    set name "$role arc $from $from_edge to $to $to_edge"
    if {$when ne ""} {
        append name " when $when"
    }
    return $name
}

proc aged_corners::find_arc {cell key} {
    lassign $key from to role when sdf_cond from_edge to_edge
    foreach set [$cell timing_arc_sets] {
        if {[get_name [$set from]] ne $from || [get_name [$set to]] ne $to || [$set role] ne $role
            || [$set when] ne $when || [$set sdf_cond] ne $sdf_cond} {
            continue
        }
        foreach arc [$set timing_arcs] {
            if {[$arc from_edge_name] eq $from_edge && [$arc to_edge_name] eq $to_edge} {
                return $arc
            }
        }
    }
    return ""
}

proc aged_corners::pin_files {port cell scene min_max} {
    set linked [$port capacitance $scene $min_max]
    set found {}
    foreach {library other} [other_cells $cell] {
        set other_port [$other find_liberty_port [get_name $port]]
        if {$other_port ne "NULL" && $other_port ne ""
            && [$other_port capacitance $scene $min_max] == $linked} {
            lappend found [file_of $library]
        }
    }
    if {$found eq {}} {
        lappend found [file_of [get_property $cell library]]
    }
    return [lsort -unique $found]
}

# Every arc between the pins of the instance and the capacitance of every pin, for min and max
proc aged_corners::check_instance {instance corner aged_file} {
    set cell [get_lib_cells -of_objects $instance]
    set scene [sta::find_scene $corner]
    set arcs 0
    set wrong {}
    foreach pin [get_pins -of_objects $instance] {
        set port [$cell find_liberty_port [get_property $pin lib_pin_name]]
        foreach min_max {min max} {
            set files [pin_files $port $cell $scene $min_max]
            if {$aged_file ni $files} {
                lappend wrong [list "pin [get_name $port] ($min_max)" $files]
            }
        }
        foreach vertex [$pin vertices] {
            set edges [$vertex out_edge_iterator]
            while {[$edges has_next]} {
                set edge [$edges next]
                set role [$edge role]
                if {$role eq "wire" || [[[$edge to] pin] instance] ne $instance} {
                    continue
                }
                foreach arc [$edge timing_arcs] {
                    foreach min_max {min max} {
                        if {($min_max eq "max" && $role eq "hold")
                            || ($min_max eq "min" && $role eq "setup")} {
                            continue
                        }
                        set files [timing_files $edge $arc $cell $scene $min_max]
                        incr arcs
                        if {$aged_file ni $files} {
                            lappend wrong [list "[arc_name [arc_key $cell $arc]] ($min_max)" $files]
                        }
                    }
                }
            }
            $edges finish
        }
    }
    if {$arcs == 0} {
        error "no timing arc of instance [get_full_name $instance] to check at corner $corner"
    }
    return $wrong
}

# CELL CHECK

proc aged_corners::check_cells {kit_library aged_libraries} {
    set kit_file [file normalize $kit_library]
    set first_file [file normalize [lindex $aged_libraries 0]]
    set first_library [lindex [libraries_of $first_file] 0]
    set aged [dict create]
    foreach path $aged_libraries {
        dict set aged [corner_name $path] [lindex [libraries_of $path] end]
    }

    set problems {}
    set foreign [dict create]
    set missing [dict create]
    set instances [dict create]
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
        set linked [file_of [get_property $cell library]]
        if {[$first_library find_liberty_cell $cell_name] ne "NULL"} {
            set wanted $first_file
        } else {
            set wanted $kit_file
        }
        if {$linked ne $wanted} {
            dict lappend foreign [list $cell_name $linked $wanted] $name
        }
        dict for {corner library} $aged {
            if {[$library find_liberty_cell $cell_name] eq "NULL"} {
                dict lappend missing "$cell_name $corner" $name
            }
        }
        dict lappend instances $cell_name $instance
    }

    dict for {key names} $foreign {
        lassign $key cell_name linked wanted
        lappend problems "instances of $cell_name link to $linked rather than to $wanted\
                          ([llength $names] in the design: [join [lrange $names 0 4] {, }]).\
                          Read the first aged library before the kit's, and no other library before them"
    }
    dict for {key names} $missing {
        lassign $key cell_name corner
        lappend problems "$cell_name is missing from the aged library of corner $corner, where\
                          OpenSTA would time its instances with another library without a warning\
                          ([llength $names] in the design: [join [lrange $names 0 4] {, }])"
    }

    # The corner mapping of each cell, on its first instance
    dict for {corner library} $aged {
        set aged_file [file_of $library]
        foreach cell_name [lsort [dict keys $instances]] {
            if {[$library find_liberty_cell $cell_name] eq "NULL"} {
                continue
            }
            set instance [lindex [lsort -command compare_names [dict get $instances $cell_name]] 0]
            set wrong [check_instance $instance $corner $aged_file]
            if {$wrong ne {}} {
                lassign [lindex $wrong 0] part files
                lappend problems "OpenSTA times $cell_name at corner $corner with the library read\
                                  from [join $files { or }] rather than from $aged_file\
                                  ([llength $wrong] parts of instance [get_full_name $instance],\
                                  first $part)"
            }
        }
    }

    if {$problems ne {}} {
        error "stopped after linking:\n[join $problems \n]"
    }
}

proc aged_corners::compare_names {first second} {
    return [string compare [get_full_name $first] [get_full_name $second]]
}
