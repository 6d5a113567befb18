# Magic writes .ext and .spice files into the current folder and beside a loaded .mag,
# so this runs in the cell's own run folder on a copy of the layout.

proc fail {message} {
    puts stderr "groups.tcl: error: $message"
    exit 1
}

proc extract_cell {cell layout} {
    switch -- [file extension $layout] {
        .mag {
            if {![file exists $layout]} {
                fail "no layout $layout"
            }
            load $layout
        }
        .gds {
            gds read $layout
            if {[lsearch -exact [cellname list allcells] $cell] < 0} {
                fail "no cell $cell in $layout"
            }
            load $cell
        }
        default {
            fail "layout $layout is neither .mag nor .gds"
        }
    }
    if {[cellname list self] ne $cell} {
        fail "loaded [cellname list self], not $cell"
    }

    # devices and nodes only; coupling capacitance is not needed here
    extract no coupling
    extract all
    ext2spice lvs
    ext2spice -o layout.spice
}

proc read_ext {cell out} {
    set stream [open $cell.ext r]
    set ports {}
    set count 0
    while {[gets $stream line] >= 0} {
        if {[llength $line] == 0} {
            continue
        }
        set words $line
        switch -- [lindex $words 0] {
            port {
                set name [lindex $words 1]
                if {[lsearch -exact $ports $name] < 0} {
                    lappend ports $name
                    puts $out "port $name"
                }
            }
            device {
                set kind [lindex $words 1]
                set model [lindex $words 2]
                lassign [lrange $words 3 6] x1 y1 x2 y2
                set at 7
                set length ""
                set width ""
                if {$kind eq "mosfet" || $kind eq "fet"} {
                    set length [lindex $words 7]
                    set width [lindex $words 8]
                    set at 9
                }
                while {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} [lindex $words $at] -> key value]} {
                    if {$key eq "l"} { set length $value }
                    if {$key eq "w"} { set width $value }
                    incr at
                }
                set substrate [lindex $words $at]
                incr at
                set terminals {}
                foreach {node size attributes} [lrange $words $at end] {
                    set area 0
                    set perimeter 0
                    regexp {^(-?[0-9.]+),(-?[0-9.]+)$} $attributes -> area perimeter
                    lappend terminals "$node $area $perimeter"
                }
                if {$length eq "" || $width eq ""} {
                    fail "device $model at $x1 $y1 has no length or width"
                }
                puts $out "device $kind $model $x1 $y1 $length $width $substrate [join $terminals { }]"
                incr count
            }
        }
    }
    close $stream
    if {$count == 0} {
        fail "no device extracted from $cell"
    }
}

# every tile of the gate poly, from the cell written back in Magic's own format
proc read_tiles {cell out} {
    set fets [tech layers allfets]
    set poly [tech layers allpoly]
    save [file join [pwd] tiles]
    set stream [open tiles.mag r]
    set kind ""
    set type ""
    while {[gets $stream line] >= 0} {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set kind ""
            if {$name in {checkpaint labels properties end}} {
                continue
            }
            if {[catch {tech layers $name} type] || $type eq ""} {
                continue
            }
            if {[lsearch -exact $fets $type] >= 0} {
                set kind gate
            } elseif {[lsearch -exact $poly $type] >= 0} {
                set kind poly
            }
            continue
        }
        if {$kind ne "" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            puts $out "$kind $type $x1 $y1 $x2 $y2"
        }
    }
    close $stream
}

if {[catch {
    set cell $::env(ECMIS_CELL)
    set layout $::env(ECMIS_LAYOUT)
    set output $::env(ECMIS_OUTPUT)

    extract_cell $cell $layout

    set out [open $output.partial w]
    puts $out "cell $cell"
    puts $out "unit_nm [format %.6g [expr {[cif scale out] * 1000.0}]]"
    read_ext $cell $out
    read_tiles $cell $out
    puts $out "end"
    close $out
    file rename -force $output.partial $output
} message]} {
    fail $message
}
exit 0
