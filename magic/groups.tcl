# Magic writes .ext and .spice files into the current folder and beside a loaded .mag,
# so this runs in the cell's own run folder on a copy of the layout.

proc fail {message} {
    puts stderr "groups.tcl: error: $message"
    exit 1
}

# Magic skips a damaged line of a .mag file without a word, so every line is checked first
proc check_mag {layout} {
    set stream [open $layout r]
    set number 0
    set ended 0
    while {[gets $stream line] >= 0} {
        incr number
        set words [split [string trim $line]]
        set key [lindex $words 0]
        if {$number == 1} {
            set good [expr {$line eq "magic"}]
        } elseif {$ended} {
            set good [expr {[string trim $line] eq ""}]
        } elseif {$key eq "rect"} {
            set good [regexp {^rect -?\d+ -?\d+ -?\d+ -?\d+$} $line]
        } elseif {$key eq "<<"} {
            set good [regexp {^<< \S+ >>$} $line]
            if {$line eq "<< end >>"} {
                set ended 1
            }
        } elseif {$key in {tech magscale timestamp rlabel flabel port string use transform box array parameters}} {
            set good [expr {[llength $words] >= 2}]
        } else {
            set good 0
        }
        if {!$good} {
            close $stream
            fail "line $number of $layout is not Magic layout text: $line"
        }
    }
    close $stream
    if {!$ended} {
        fail "$layout ends before its << end >> line"
    }
}

proc extract_cell {cell layout} {
    switch -- [file extension $layout] {
        .mag {
            if {![file exists $layout]} {
                fail "no layout $layout"
            }
            check_mag $layout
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

    # no coupling capacitance, which the groups never read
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
                lassign [lrange $words 3 4] x1 y1
                set at 7
                set length ""
                set width ""
                if {$kind eq "mosfet"} {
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

    # Magic saves at the coarsest scale that holds the geometry, often unlike the internal grid
    lassign [tech lambda] internal_num internal_den
    set file_num 1
    set file_den 1
    while {[gets $stream line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> file_num file_den]} {
            continue
        }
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
            set box {}
            foreach value [list $x1 $y1 $x2 $y2] {
                set scaled [expr {$value * $file_num * $internal_den}]
                set divisor [expr {$file_den * $internal_num}]
                if {$scaled % $divisor != 0} {
                    fail "tile $line of $cell is off the internal grid"
                }
                lappend box [expr {$scaled / $divisor}]
            }
            puts $out "$kind $type [join $box { }]"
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
