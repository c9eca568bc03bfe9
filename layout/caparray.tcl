# Leabit capacitor array

# Common-centroid order of cells/caparray.sp, north row first
set order {
    {1p 2p 3p 4p 4n 3n 2n 1n}
    {2n 1n 4n 3n 3p 4p 1p 2p}
    {2p 1p 4p 3p 3n 4n 1n 2n}
    {1n 2n 3n 4n 4p 3p 2p 1p}
}

# Top-plate tracks of columns 1 to 4, west to east
# Columns 5 to 8 mirror them with p and n swapped. C3 and C4 tracks meet only
# across a vss track in mid-column, because their tops float at different
# times. Neighbouring columns face each other with the same net, side or
# capacitor. Every capacitor has two units on inner tracks and two on outer
# ones, so all of them carry the same tabs.
set tracks {
    {1p 2p 2n 1n}
    {2n 1n 1p 2p}
    {3p 3n 4n 4p}
    {4p 4n 3n 3p}
}

# Track offsets from the column centre in um
# OTA1 columns land their inner tracks on the plate. OTA2 columns move theirs
# out to tabs to make room for the vss track over the plate centres.
set ota1_offsets {2.05 6.25}
set ota2_offsets {4.1 8.2}

# Grid and unit in um
# The 13.6 um row pitch leaves room for a vss TopMetal1 line between the top
# plates of two rows.
set row_pitch 13.6
set plate 5.14
set clearance 0.6
set track_space 2.1

# Bottom-plate tracks by row, flipped in even columns
set bottom_offset {-3.0 -1.0 1.0 3.0}

# Bus levels, OTA2 capacitors nearest the array
# C1 and C2 share a summing node on each side, so their top buses are paired
# by side. vss lines lie between the C3 and C4 buses and between the groups.
set levels {3p 3n 4p 4n 1p 2p 1n 2n}
set shield_after {3n 4n}

proc mirrored {name} {
    return [string map {p n n p} $name]
}

proc row_y {row} {
    return [expr {(5 - $row) * $::row_pitch}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc cut {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    erase $layer
}

proc pin {name layer x y} {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc via6 {x y} {
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

proc run {} {
    global order tracks ota1_offsets ota2_offsets row_pitch plate clearance track_space
    global bottom_offset levels shield_after

    # Find each unit's track offset and each column's outer reach
    for {set column 1} {$column <= 8} {incr column} {
        if {$column <= 4} {
            set names [lindex $tracks [expr {$column - 1}]]
            set sign 1.0
        } else {
            set names [lmap name [lindex $tracks [expr {8 - $column}]] {mirrored $name}]
            set sign -1.0
        }
        lassign [expr {$column in {3 4 5 6} ? $ota2_offsets : $ota1_offsets}] inner outer
        set reach($column) $outer
        foreach name $names position {-2 -1 1 2} {
            set offset [expr {$sign * ($position < 0 ? -1 : 1) * (abs($position) == 1 ? $inner : $outer)}]
            set top_offset($column,$name) $offset
        }
    }
    set reach(0) [lindex $ota1_offsets 1]
    set reach(9) $reach(0)

    # Space the columns so that facing outer tracks keep TM2.b
    # A vss track separates the OTA1 and OTA2 columns.
    set x 0.0
    set boundaries {}
    for {set column 0} {$column <= 9} {incr column} {
        if {$column > 0} {
            set x [expr {$x + $reach([expr {$column - 1}]) + $reach($column) + 2.0 + $track_space}]
        }
        if {$column in {3 7}} {
            lappend boundaries [expr {$x - $reach($column)}]
            set x [expr {$x + 2.0 + $track_space}]
        }
        set column_x($column) $x
    }

    # Generate one unit from the kit's cap_cmim
    puts "caparray: generating the 9.08 um unit"
    set unit [magic::gencell_makecell sg13g2::cap_cmim w 9.08 l 9.08 doports 0]
    load $unit
    select top cell
    if {[box values] ne "-5.14 -5.14 5.14 5.14"} {
        error "unit $unit spans [box values], not the 10.28 um Metal5 plate"
    }
    load caparray -silent

    # Place the core and the dummy ring
    puts "caparray: placing 60 units"
    set units {}
    for {set row 0} {$row <= 5} {incr row} {
        for {set column 0} {$column <= 9} {incr column} {
            if {$row == 0 || $row == 5 || $column == 0 || $column == 9} {
                set name xd_r${row}c${column}
            } else {
                set capacitor [lindex $order [expr {$row - 1}] [expr {$column - 1}]]
                set name xc${capacitor}_r${row}c${column}
                lappend units [list $capacitor $row $column]
            }
            box values 0 0 0 0
            getcell $unit child 0 0 parent $column_x($column)um [row_y $row]um
            identify $name
        }
    }

    # Check the placement, since Magic reports a failed getcell without an error
    set placed [lsearch -all -inline -glob [cellname list instances] x*]
    if {[llength $placed] != 60} {
        error "placed [llength $placed] units instead of 60"
    }

    # Shield every core plate with a vss Metal5 mesh
    # The mesh also merges with the dummy bottom plates.
    set west [expr {$column_x(0) - $plate - 1.0}]
    set east [expr {$column_x(9) + $plate + 1.0}]
    set south [expr {[row_y 5] - $plate - 1.0}]
    set north [expr {[row_y 0] + $plate + 1.0}]
    rect m5 $west $south $east $north
    set hole [expr {$plate + $clearance}]
    foreach item $units {
        lassign $item capacitor row column
        set x $column_x($column)
        set y [row_y $row]
        cut m5 [expr {$x - $hole}] [expr {$y - $hole}] [expr {$x + $hole}] [expr {$y + $hole}]
    }

    # Lay vss lines between the top plates of neighbouring rows
    # Each one lands on the mesh through TopVia1 between every two columns.
    for {set row 0} {$row < 5} {incr row} {
        set y [expr {[row_y $row] - $row_pitch / 2.0}]
        rect m6 [expr {$column_x(0) - 4.34}] [expr {$y - 0.82}] [expr {$column_x(9) + 4.34}] [expr {$y + 0.82}]
        for {set column 0} {$column < 9} {incr column} {
            set x [expr {($column_x($column) + $column_x([expr {$column + 1}])) / 2.0}]
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        }
    }

    # Tie the dummy top plates down to the mesh
    for {set row 0} {$row <= 5} {incr row} {
        for {set column 0} {$column <= 9} {incr column} {
            set x $column_x($column)
            set y [row_y $row]
            if {$row == 0} {
                rect m6 [expr {$x - 1.0}] [expr {$y + 4.0}] [expr {$x + 1.0}] [expr {$y + 6.4}]
                rect via5 [expr {$x - 0.31}] [expr {$y + 5.4}] [expr {$x + 0.31}] [expr {$y + 6.02}]
            } elseif {$row == 5} {
                rect m6 [expr {$x - 1.0}] [expr {$y - 6.4}] [expr {$x + 1.0}] [expr {$y - 4.0}]
                rect via5 [expr {$x - 0.31}] [expr {$y - 6.02}] [expr {$x + 0.31}] [expr {$y - 5.4}]
            } elseif {$column == 0} {
                rect m6 [expr {$x - 6.4}] [expr {$y - 1.0}] [expr {$x - 4.0}] [expr {$y + 1.0}]
                rect via5 [expr {$x - 6.02}] [expr {$y - 0.31}] [expr {$x - 5.4}] [expr {$y + 0.31}]
            } elseif {$column == 9} {
                rect m6 [expr {$x + 4.0}] [expr {$y - 1.0}] [expr {$x + 6.4}] [expr {$y + 1.0}]
                rect via5 [expr {$x + 5.4}] [expr {$y - 0.31}] [expr {$x + 6.02}] [expr {$y + 0.31}]
            }
        }
    }

    # Find the bus levels and each bus span from the tracks that land on it
    # Top buses are 2 um wide with 1.64 um spaces, as TopVia2 and TM1.b need,
    # and a 1.9 um vss line takes one more pitch.
    set y [expr {[row_y 0] + 9.1}]
    set level 0
    set shields {}
    foreach capacitor $levels {
        set top_bus($capacitor) $y
        set bottom_bus($capacitor) [expr {[row_y 5] + 4.2 - 1.3 * $level}]
        set top_span($capacitor) {}
        set bottom_span($capacitor) {}
        set y [expr {$y + 3.64}]
        if {$capacitor in $shield_after} {
            lappend shields $y
            set y [expr {$y + 3.64}]
        }
        incr level
    }
    foreach item $units {
        lassign $item capacitor row column
        set side [expr {$column % 2 ? 1.0 : -1.0}]
        lappend top_span($capacitor) [expr {$column_x($column) + $top_offset($column,$capacitor)}]
        lappend bottom_span($capacitor) [expr {$column_x($column) + $side * [lindex $bottom_offset [expr {$row - 1}]]}]
    }

    # Lay the top buses on TopMetal1 north of the array
    puts "caparray: wiring top plates"
    foreach capacitor $levels {
        set y $top_bus($capacitor)
        set low [tcl::mathfunc::min {*}$top_span($capacitor)]
        set high [tcl::mathfunc::max {*}$top_span($capacitor)]
        rect m6 [expr {$low - 2.2}] [expr {$y - 1.0}] [expr {$high + 1.0}] [expr {$y + 1.0}]
        pin c${capacitor}t m6 [expr {$low - 1.7}] $y
    }

    # Lay the vss lines between bus groups
    # They drop on TopMetal1 to the dummy plates of columns 2 and 7, west and
    # east of the OTA2 buses.
    set west_drop [expr {$column_x(2) + 4.0}]
    set east_drop [expr {$column_x(7) - 4.0}]
    set top_shield [lindex $shields end]
    foreach y $shields {
        rect m6 $west_drop [expr {$y - 0.95}] $east_drop [expr {$y + 0.95}]
    }
    rect m6 $west_drop [row_y 0] [expr {$west_drop + 2.0}] $top_shield
    rect m6 [expr {$east_drop - 2.0}] [row_y 0] $east_drop $top_shield

    # Run vss tracks over the middle of every OTA2 column and beside it
    foreach column {3 4 5 6} {
        set x $column_x($column)
        rect m7 [expr {$x - 1.0}] [expr {[row_y 5] - 1.0}] [expr {$x + 1.0}] [expr {$top_shield + 1.0}]
        via6 $x [row_y 5]
        foreach y $shields {
            via6 $x $y
        }
    }
    foreach x $boundaries {
        rect m7 [expr {$x - 1.0}] [expr {[row_y 5] - 1.0}] [expr {$x + 1.0}] [expr {$top_shield + 1.0}]
        foreach y $shields {
            via6 $x $y
        }
    }

    # Run each top plate north on TopMetal2
    # A track off the plate lands on a TopMetal1 tab.
    foreach item $units {
        lassign $item capacitor row column
        set x $column_x($column)
        set y [row_y $row]
        set offset $top_offset($column,$capacitor)
        set track [expr {$x + $offset}]
        if {abs($offset) > 3.0} {
            set edge [expr {$offset > 0 ? $x + 4.0 : $x - 4.0}]
            set tab_end [expr {$offset > 0 ? $track + 0.95 : $track - 0.95}]
            rect m6 [tcl::mathfunc::min $edge $tab_end] [expr {$y - 0.95}] [tcl::mathfunc::max $edge $tab_end] [expr {$y + 0.95}]
        }
        set bus $top_bus($capacitor)
        rect m7 [expr {$track - 1.0}] [expr {$y - 1.0}] [expr {$track + 1.0}] [expr {$bus + 1.0}]
        via6 $track $y
        via6 $track $bus
    }

    # Lay the bottom buses on Metal3 under the south dummy row
    puts "caparray: wiring bottom plates"
    foreach capacitor $levels {
        set y $bottom_bus($capacitor)
        set low [tcl::mathfunc::min {*}$bottom_span($capacitor)]
        set high [tcl::mathfunc::max {*}$bottom_span($capacitor)]
        rect m3 [expr {$low - 1.2}] [expr {$y - 0.4}] [expr {$high + 0.5}] [expr {$y + 0.4}]
        pin c${capacitor}b m3 [expr {$low - 0.9}] $y
    }

    # Run each bottom plate south on Metal4 under its column
    foreach item $units {
        lassign $item capacitor row column
        set side [expr {$column % 2 ? 1.0 : -1.0}]
        set x $column_x($column)
        set y [row_y $row]
        set track [expr {$x + $side * [lindex $bottom_offset [expr {$row - 1}]]}]
        set bus $bottom_bus($capacitor)
        rect m4 [expr {$track - 0.5}] [expr {$bus - 0.4}] [expr {$track + 0.5}] [expr {$y - $plate + 0.55}]
        rect via4 [expr {$track - 0.4}] [expr {$y - $plate + 0.1}] [expr {$track + 0.4}] [expr {$y - $plate + 0.5}]
        rect via3 [expr {$track - 0.4}] [expr {$bus - 0.3}] [expr {$track + 0.4}] [expr {$bus + 0.3}]
    }

    # Label the ground
    pin vss m5 [expr {$west + 0.5}] [expr {$south + 0.5}]

    # Write the GDS and check it, for the same reason
    select top cell
    puts "caparray: cell spans [box values] um"
    set gds build/layout/caparray.gds
    file mkdir [file dirname $gds]
    file delete -force $gds
    gds write $gds
    if {![file exists $gds] || [file size $gds] == 0} {
        error "Magic wrote no $gds"
    }
    puts "caparray: wrote $gds"
}

if {[catch run message]} {
    puts stderr "caparray: $message"
    exit 1
}
quit -noprompt
