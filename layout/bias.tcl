# Bias layout

set build build/layout
source [file join [file dirname [info script]] extblock.tcl]
set pitch 0.6
set gap 0.6
set dry 0

proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc round5 {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# Generate each device cell once
# A finger under 0.5 um leaves too little room between the gate pad and the
# source via inside the kit's ring, so such a device gets its own ring, drawn
# 0.25 um further out at the top and bottom.
set narrow 0.5
set ring_extra 0.25

proc device_cell {type w l nf} {
    global cells narrow
    set key "$type $w $l $nf"
    if {![info exists cells($key)]} {
        if {$type eq "r"} {
            set cells($key) [magic::gencell_makecell sg13g2::rppd w $w l $l m 1 nx 1 \
                bar 0 guard 1 doports 0]
        } else {
            set generator [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
            set guard [expr {$w < $narrow ? 0 : 1}]
            set cells($key) [magic::gencell_makecell $generator w $w l $l nf $nf m 1 \
                guard $guard conn_gates 1 gate_ring 0 viagate 0 viasrc 0 viadrn 100 \
                topc 1 botc 1 full_metal 1 doports 0]
        }
        if {$cells($key) eq ""} {
            error "the generator drew no $key device"
        }
    }
    return $cells($key)
}

# Half sizes of a device to the centre of its ring
proc device_extent {type w l nf} {
    global narrow ring_extra
    if {$type eq "r"} {
        return [list [expr {$l / 2.0 + 0.99}] [expr {$w / 2.0 + 0.56}]]
    }
    if {$type eq "c"} {
        return [list [expr {$w / 2.0 + 2.1}] [expr {$w / 2.0 + 2.3}]]
    }
    set p [expr {$l + 0.38}]
    set hx [expr {$nf * $p / 2.0 + 0.51}]
    set hy [expr {$w / 2.0 + 0.59}]
    if {$w < $narrow} {
        set hy [expr {$hy + $ring_extra}]
    }
    return [list $hx $hy]
}

# Draw a guard ring on its centre line
proc guard_ring {type xc yc hx hy} {
    set diff [expr {$type eq "n" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$type eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    if {$type eq "p"} {
        rect nwell [expr {$xc - $hx - 0.46}] [expr {$yc - $hy - 0.46}] \
            [expr {$xc + $hx + 0.46}] [expr {$yc + $hy + 0.46}]
    }
    foreach {h v} {0 1 0 -1} {
        set y [expr {$yc + $v * $hy}]
        rect $diff [expr {$xc - $hx - 0.15}] [expr {$y - 0.15}] [expr {$xc + $hx + 0.15}] [expr {$y + 0.15}]
        rect $cont [expr {$xc - $hx + 0.31}] [expr {$y - 0.08}] [expr {$xc + $hx - 0.31}] [expr {$y + 0.08}]
        rect metal1 [expr {$xc - $hx - 0.08}] [expr {$y - 0.08}] [expr {$xc + $hx + 0.08}] [expr {$y + 0.08}]
    }
    foreach h {1 -1} {
        set x [expr {$xc + $h * $hx}]
        rect $diff [expr {$x - 0.15}] [expr {$yc - $hy - 0.15}] [expr {$x + 0.15}] [expr {$yc + $hy + 0.15}]
        rect $cont [expr {$x - 0.08}] [expr {$yc - $hy + 0.31}] [expr {$x + 0.08}] [expr {$yc + $hy - 0.31}]
        rect metal1 [expr {$x - 0.08}] [expr {$yc - $hy - 0.08}] [expr {$x + 0.08}] [expr {$yc + $hy + 0.08}]
    }
}

# List the nets of the channels above and below a row
proc row_nets {row} {
    global device
    set top {}
    set bottom {}
    foreach item $row {
        set name [item_device $item]
        lassign $device($name) type w l nf drain gate source
        set rail [expr {$type eq "p" ? "vdd" : "vss"}]
        if {$type eq "c"} {
            foreach net [list $drain $source] {
                if {[lsearch -exact $bottom $net] < 0} {lappend bottom $net}
            }
            continue
        }
        foreach net [list $drain $gate] {
            if {$net ne "" && [lsearch -exact $top $net] < 0} {lappend top $net}
        }
        foreach net [list $source $rail] {
            if {[lsearch -exact $bottom $net] < 0} {lappend bottom $net}
        }
    }
    return [list [lsort $top] [lsort $bottom]]
}

# Split devices are listed as name#part, with their own entry or their whole one
proc item_device {item} {
    global device
    if {[info exists device($item)]} {
        return $item
    }
    return [lindex [split $item #] 0]
}

proc track {row side net} {
    global tracks dry
    if {$dry} {
        return 0.0
    }
    return [dict get $tracks "$row.$side.$net"]
}

proc reach_track {key x} {
    global reach
    if {![dict exists $reach $key]} {
        dict set reach $key [list $x $x]
    } else {
        lassign [dict get $reach $key] xmin xmax
        if {$x < $xmin} {set xmin $x}
        if {$x > $xmax} {set xmax $x}
        dict set reach $key [list $xmin $xmax]
    }
}

# Draw a whole cell from the globals device, rows and ports
# The cell is wired twice. A dry pass with no drawing finds how far each net
# reaches in each channel, which sets the trunks and packs the tracks, and the
# second pass draws at the heights that follow.
proc draw_rows {top} {
    global device rows ports pitch gap tracks reach narrow ring_extra dry
    set tracks [dict create]
    set reach [dict create]

    # Size each row
    set rowinfo {}
    set widest 0.0
    foreach row $rows {
        set height 0.0
        set width 0.0
        foreach item $row {
            lassign $device([item_device $item]) type w l nf
            lassign [device_extent $type $w $l $nf] hx hy
            set width [expr {$width + 2 * $hx + $gap}]
            if {$hy > $height} {set height $hy}
        }
        lappend rowinfo [list $height $width]
        if {$width > $widest} {set widest $width}
    }

    # Place the devices along each row, centred on the widest one
    set placed {}
    set index 0
    foreach row $rows {
        lassign [lindex $rowinfo $index] height width
        set x [round5 [expr {($widest - $width) / 2.0}]]
        foreach item $row {
            lassign $device([item_device $item]) type w l nf drain gate source
            lassign [device_extent $type $w $l $nf] hx hy
            set xc [round5 [expr {$x + $hx}]]
            lappend placed [list $index $item $type $w $l $nf $xc 0.0 $drain $gate $source]
            set x [expr {$x + 2 * $hx + $gap}]
        }
        incr index
    }

    # Find the reach of every net in every channel
    set dry 1
    set stubs {}
    wire_devices $placed
    set dry 0

    # Give every net that leaves a channel, and every port, an M4 trunk
    # Channels are numbered from the bottom, two a row. Each trunk runs near
    # the middle of its terminals, and trunks that share no channel share a
    # slot.
    set rownets [dict create]
    dict for {key span} $reach {
        dict lappend rownets [join [lrange [split $key .] 2 end] .] $key
    }
    set wanted {}
    dict for {net keys} $rownets {
        if {[llength $keys] > 1 || [lsearch -exact $ports $net] >= 0} {
            set sum 0.0
            set low 1000000
            set high -1
            foreach key $keys {
                lassign [dict get $reach $key] xmin xmax
                set sum [expr {$sum + ($xmin + $xmax) / 2.0}]
                set channel [channel_of $key]
                if {$channel < $low} {set low $channel}
                if {$channel > $high} {set high $channel}
            }
            lappend wanted [list $net [expr {$sum / [llength $keys]}] $low $high]
        }
    }
    set taken [dict create]
    foreach stub $stubs {
        lassign $stub x row
        foreach slot [list [expr {int(floor($x / $pitch))}] [expr {int(ceil($x / $pitch))}]] {
            dict lappend taken $slot [list [expr {2 * $row}] [expr {2 * $row + 1}]]
        }
    }
    set trunkx [dict create]
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net x low high
        set slot [expr {round($x / $pitch)}]
        for {set step 0} {1} {incr step} {
            set try [expr {$step % 2 ? $slot + ($step + 1) / 2 : $slot - $step / 2}]
            set free 1
            if {[dict exists $taken $try]} {
                foreach span [dict get $taken $try] {
                    lassign $span first last
                    if {$low <= $last && $high >= $first} {
                        set free 0
                        break
                    }
                }
            }
            if {$free} break
        }
        dict lappend taken $try [list $low $high]
        dict set trunkx $net [round5 [expr {$try * $pitch}]]
    }
    set trunknets [lsort [dict keys $trunkx]]

    # Pack the tracks of each channel
    # A track holds several nets end to end, 0.6 um apart, and spans the
    # terminals and the trunk of each. A span is at least 0.3 um for the
    # Metal3 area rule.
    set spans [dict create]
    set bychannel [dict create]
    dict for {key span} $reach {
        set net [join [lrange [split $key .] 2 end] .]
        lassign $span xstart xend
        if {[dict exists $trunkx $net]} {
            set xt [dict get $trunkx $net]
            if {$xt < $xstart} {set xstart $xt}
            if {$xt > $xend} {set xend $xt}
        }
        if {$xend < $xstart + 0.3} {set xend [expr {$xstart + 0.3}]}
        dict set spans $key [list $xstart $xend]
        dict lappend bychannel [channel_of $key] [list $key $xstart $xend]
    }
    set slotof [dict create]
    set count [dict create]
    dict for {channel items} $bychannel {
        set ends {}
        foreach item [lsort -real -index 1 $items] {
            lassign $item key xstart xend
            set slot -1
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] + 0.6 + 0.3 <= $xstart} {
                    set slot $k
                    break
                }
            }
            if {$slot < 0} {
                set slot [llength $ends]
                lappend ends $xend
            } else {
                lset ends $slot $xend
            }
            dict set slotof $key $slot
        }
        dict set count $channel [llength $ends]
    }

    # Stack the rows with their channels
    puts "$top: placing [llength $rows] rows of devices"
    set y 0.0
    set rowy {}
    for {set index 0} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rowinfo $index] height
        set below [expr {[dict exists $count [expr {2 * $index}]] ? [dict get $count [expr {2 * $index}]] : 0}]
        set above [expr {[dict exists $count [expr {2 * $index + 1}]] ? [dict get $count [expr {2 * $index + 1}]] : 0}]
        set ybottom [expr {$y + $below * $pitch + 0.6}]
        set ycentre [round5 [expr {$ybottom + $height + 0.5}]]
        set ytop [expr {$ycentre + $height + 0.5}]
        dict for {key slot} $slotof {
            lassign [split $key .] row side
            if {$row != $index} continue
            if {$side eq "b"} {
                dict set tracks $key [round5 [expr {$ybottom - 0.9 - $slot * $pitch}]]
            } else {
                dict set tracks $key [round5 [expr {$ytop + 0.9 + $slot * $pitch}]]
            }
        }
        lappend rowy $ycentre
        set y [expr {$ytop + 0.9 + $above * $pitch + 1.5}]
    }

    # Place the device cells
    set final {}
    foreach entry $placed {
        lassign $entry index item type w l nf xc - drain gate source
        set ycentre [lindex $rowy $index]
        lassign [device_extent $type $w $l $nf] hx hy
        if {$type eq "c"} {
            set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w guard 0 doports 0]
        } else {
            set cell [device_cell $type $w $l $nf]
        }
        box values ${xc}um ${ycentre}um ${xc}um ${ycentre}um
        if {$type eq "r"} {
            # Lay the resistor along the row, first head to the right
            getcell $cell 90 child 0 0
        } else {
            getcell $cell child 0 0
        }
        if {$type ni {r c} && $w < $narrow} {
            guard_ring $type $xc $ycentre $hx $hy
        }
        lset entry 7 $ycentre
        lappend final $entry
    }

    # Wire at the final heights
    puts "$top: wiring [llength $final] device instances"
    set stubs {}
    wire_devices $final

    # Draw the tracks
    dict for {key span} $spans {
        lassign $span xstart xend
        set yt [dict get $tracks $key]
        rect metal3 [expr {$xstart - 0.15}] [expr {$yt - 0.15}] [expr {$xend + 0.15}] [expr {$yt + 0.15}]
    }

    # Draw the trunks and label them
    foreach net $trunknets {
        set xt [dict get $trunkx $net]
        set ylow 1e9
        set yhigh -1e9
        foreach key [dict get $rownets $net] {
            set yt [dict get $tracks $key]
            via via3 $xt $yt
            if {$yt < $ylow} {set ylow $yt}
            if {$yt > $yhigh} {set yhigh $yt}
        }
        rect metal4 [expr {$xt - 0.15}] [expr {$ylow - 0.15}] [expr {$xt + 0.15}] [expr {$yhigh + 1.0}]
        box values ${xt}um [expr {$yhigh + 0.7}]um ${xt}um [expr {$yhigh + 0.7}]um
        label [string map {. _} $net] c metal4
        if {[lsearch -exact $ports $net] >= 0} {
            port make
        }
    }
    foreach net $ports {
        if {![dict exists $trunkx $net]} {
            error "port $net has no terminal"
        }
    }
    puts "$top: [llength $trunknets] trunks"
}

# Number a channel from the bottom, two a row
proc channel_of {key} {
    lassign [split $key .] row side
    return [expr {2 * $row + ($side eq "t" ? 1 : 0)}]
}

# Wire each device to its tracks
# Drains and the gate leave upwards on M2 to the M3 tracks above the row, and
# sources and the ring tap leave downwards to the tracks below. A resistor's
# first head leaves upwards and its second downwards.
proc wire_devices {placed} {
    global narrow stubs
    foreach entry $placed {
        lassign $entry row item type w l nf xc yc drain gate source
        lassign [device_extent $type $w $l $nf] hx hy
        set rail [expr {$type eq "p" ? "vdd" : "vss"}]

        if {$type eq "c"} {
            # Bring the top plate down on TopMetal1 to a TopVia1 pad
            set half [expr {$w / 2.0 + 0.6}]
            set ypad [round5 [expr {$yc - $half - 1.3}]]
            rect metal6 [expr {$xc - 0.9}] [expr {$ypad - 0.82}] [expr {$xc + 0.9}] $yc
            via via5 $xc $ypad 0.31
            via metal5 $xc $ypad 0.5
            via via4 $xc $ypad
            set yt [track $row b $drain]
            rect metal4 [expr {$xc - 0.15}] $yt [expr {$xc + 0.15}] $ypad
            via via3 $xc $yt
            reach_track "$row.b.$drain" $xc

            # Tab the bottom plate out on Metal5
            set xb [round5 [expr {$xc + $half - 0.6}]]
            rect metal5 [expr {$xb - 0.3}] [expr {$ypad - 0.3}] [expr {$xb + 0.3}] [expr {$yc - $half + 0.1}]
            via via4 $xb $ypad
            set yb [track $row b $source]
            rect metal4 [expr {$xb - 0.15}] $yb [expr {$xb + 0.15}] $ypad
            via via3 $xb $yb
            reach_track "$row.b.$source" $xb
            lappend stubs [list $xc $row] [list $xb $row]
            continue
        } elseif {$type eq "r"} {
            # Resistor heads on M2, the first one up and the second one down
            set xhead [expr {$l / 2.0 + 0.24}]
            set xa [round5 [expr {$xc + $xhead}]]
            set yt [track $row t $drain]
            rect metal2 [expr {$xa - 0.1}] $yc [expr {$xa + 0.1}] $yt
            via via2 $xa $yt
            reach_track "$row.t.$drain" $xa
            set xz [round5 [expr {$xc - $xhead}]]
            set yb [track $row b $source]
            rect metal2 [expr {$xz - 0.1}] $yb [expr {$xz + 0.1}] $yc
            via via2 $xz $yb
            reach_track "$row.b.$source" $xz
        } else {
            set p [expr {$l + 0.38}]

            # Widen the lone bottom gate head for the Metal1 area rule
            if {$nf == 1} {
                set xhalf [expr {$l / 2.0 + 0.19}]
                rect metal1 [expr {$xc - $xhalf}] [expr {$yc - $w / 2.0 - 0.33}] \
                    [expr {$xc + $xhalf}] [expr {$yc - $w / 2.0 - 0.14}]
            }

            # Drains up on M2
            # A narrow strip gets a Metal1 tab for the area rule.
            for {set k 0} {$k <= $nf} {incr k 2} {
                set xs [round5 [expr {$xc + ($k - $nf / 2.0) * $p}]]
                if {$w < $narrow} {
                    rect metal1 [expr {$xs - 0.25}] [expr {$yc - 0.11}] [expr {$xs + 0.165}] [expr {$yc + 0.11}]
                }
                set yt [track $row t $drain]
                rect metal2 [expr {$xs - 0.1}] [expr {$yc + $w / 2.0 - 0.1}] [expr {$xs + 0.1}] $yt
                via via2 $xs $yt
                reach_track "$row.t.$drain" $xs
            }

            # Gate from the bar at one source strip
            # On a narrow finger the pad is raised above the bar on a Metal1 tab.
            set kg [expr {$nf / 2 - (($nf / 2) % 2 == 0 ? 1 : 0)}]
            if {$kg < 1} {set kg 1}
            set xg [round5 [expr {$xc + ($kg - $nf / 2.0) * $p}]]
            set yg [round5 [expr {$yc + $w / 2.0 + 0.22}]]
            if {$w < $narrow} {
                set ybar [round5 [expr {$yc + $w / 2.0 + 0.14}]]
                set yg [round5 [expr {$yg + 0.2}]]
                rect metal1 [expr {$xg - 0.15}] $ybar [expr {$xg + 0.15}] [expr {$yg + 0.105}]
            } else {
                rect metal1 [expr {$xg - 0.15}] [expr {$yg - 0.105}] [expr {$xg + 0.15}] [expr {$yg + 0.105}]
            }
            via via1 $xg $yg 0.1
            set yt [track $row t $gate]
            rect metal2 [expr {$xg - 0.15}] [expr {$yg - 0.1}] [expr {$xg + 0.15}] [expr {$yg + 0.1}]
            rect metal2 [expr {$xg - 0.1}] $yg [expr {$xg + 0.1}] $yt
            via via2 $xg $yt
            reach_track "$row.t.$gate" $xg

            # Sources down on M2
            # A narrow strip takes its via at the middle on a Metal1 tab.
            for {set k 1} {$k <= $nf} {incr k 2} {
                set xs [round5 [expr {$xc + ($k - $nf / 2.0) * $p}]]
                if {$w < $narrow} {
                    set ys $yc
                    rect metal1 [expr {$xs - 0.165}] [expr {$ys - 0.11}] [expr {$xs + 0.25}] [expr {$ys + 0.11}]
                } else {
                    set ys [round5 [expr {$yc - $w / 2.0 + 0.24}]]
                }
                via via1 $xs $ys 0.1
                rect metal2 [expr {$xs - 0.15}] [expr {$ys - 0.1}] [expr {$xs + 0.15}] [expr {$ys + 0.1}]
                set yb [track $row b $source]
                rect metal2 [expr {$xs - 0.1}] $yb [expr {$xs + 0.1}] $ys
                via via2 $xs $yb
                reach_track "$row.b.$source" $xs
            }
        }

        # Tap the ring at its lower left corner
        set xr [round5 [expr {$xc - $hx}]]
        set yr [round5 [expr {$yc - $hy}]]
        rect metal1 [expr {$xr - 0.15}] [expr {$yr - 0.15}] [expr {$xr + 0.15}] [expr {$yr + 0.15}]
        via via1 $xr $yr 0.1
        set yb [track $row b $rail]
        rect metal2 [expr {$xr - 0.1}] $yb [expr {$xr + 0.1}] [expr {$yr + 0.15}]
        via via2 $xr $yb
        reach_track "$row.b.$rail" $xr
    }

}

# Write the GDS
# Magic leaves EXTBlock (111/0) out of an rppd, so it is added to the written
# file (layout/extblock.tcl).
proc write_gds {top path} {
    select top cell
    puts "$top: bounding box [box values]"
    puts "$top: writing $path"
    gds write $path
    add_extblock $path rppd_
}

# Device list
# name type w l fingers instances drain gate source
# w is the width of one finger, and split devices are placed as separate
# instances. A resistor of several instances is cut into equal segments in
# series, and one with the type d is a dummy with both heads on vss.
set table {
    xq1   n 5    1    1  2 nb nb vss
    xq2   n 5    1    4  2 pg nb nr
    xq0   n 5    0.13 2  1 nrs pdb vss
    xq3   p 5    0.3  1  2 pg pg vdd
    xq4   p 5    0.3  1  2 nb pg vdd
    xv1   n 4    1    1  1 vd vg vss
    xv2   n 4    1    1  1 pv vd vg
    xv3   p 5    0.3  1  1 pv pv vdd
    xv4   p 5    0.3  1  1 vd pv vdd
    xsu1  n 2    0.5  1  1 sx nb sxm
    xsu5  n 2    0.5  1  1 sxm vg vss
    xsu2  p 0.5  20   1  1 sx pd vdd
    xsu3  n 2    0.13 1  1 pg sx vss
    xsu6  n 2    0.13 1  1 pv sx vg
    xsu4  n 0.5  0.13 1  1 sx pd vss
    xpna  p 4    0.3  2  1 pn1 pg vdd
    xpnb  p 12   0.3  1  1 pn1 pv vdd
    xpnk  p 5    0.3  3  1 vbn vbnc pn1
    xdn   n 4    0.3  3  1 vbn vbn vss
    xvbn  n 4    0.3  2  1 mvb vbn vss
    xvbc  n 5    0.3  2  1 vbp vd mvb
    xvb   p 5    0.3  2  1 vbp vbp vdd
    xcfp  p 4.4  0.3  2  1 rf vbp vdd
    xcfi  n 3.75 0.5  2  1 rf cmref cft
    xcfn  n 4    0.3  1  1 cft vbn vss
    xcfk  p 4.4  0.3  2  1 vcmfb vbn rf
    xcfd  n 4    0.5  1  1 vcmfb vcmfb vss
    xcms  n 2    0.13 1  1 cmrs pdb vss
    xpnc  p 2.5  0.3  1  1 ncg pg vdd
    xpnv  p 3.5  0.3  1  1 ncg pv vdd
    xnca  n 2.5  0.5  1  1 vbnc ncg vss
    xncb  n 3    0.5  16 2 ncg ncg vbnc
    xnpc  n 4    0.3  1  1 npc1 vbn vss
    xnpck n 5    0.3  1  1 pcg vbp npc1
    xpca  p 4    0.3  1  1 vbpc pcg vdd
    xpcb  p 5    2    17 4 pcg pcg vbpc
    xsap  p 3.5  0.3  1  1 vbsa pv vdd
    xsan  n 4    2    1  1 vbsa vbsa vss
    xpdp  p 1    0.13 1  1 pdb pd vdd
    xpdn  n 0.5  0.13 1  1 pdb pd vss
    xzn1  n 1    0.13 1  1 nb pd vss
    xzn5  n 1    0.13 1  1 vg pd vss
    xzn6  n 1    0.13 1  1 vd pd vss
    xzn2  n 2    0.13 1  1 vbn pd vss
    xzn3  n 1    0.13 1  1 vcmfb pd vss
    xzn4  n 1    0.13 1  1 vbnc pd vss
    xzn7  n 0.5  0.13 1  1 vbsa pd vss
    xzp1  p 1    0.13 1  1 pg pdb vdd
    xzp2  p 2    0.13 1  1 vbp pdb vdd
    xzp4  p 1    0.13 1  1 pv pdb vdd
    xzp3  p 1    0.13 1  1 vbpc pdb vdd
    xr0   r 2    28   1  1 nr - nrs
    xrv   r 0.5  17   1  5 vg - vss
    xrcm1 r 0.5  25   1  8 vdd - cmref
    xrcm2 r 0.5  25   1  8 cmref - cmrs
    xrd   d 0.5  25   1  4 vss - vss
}

# Rows from the bottom up
# The core pair stands A B B A with its mirror above in the same order, and
# each power-down clamp sits next to the device on the line it holds. The
# resistors run in rows above, with a dummy at each end of the long ones.
set rows {
    {xzn1#0 xq2#0 xq1#0 xq1#1 xq2#1 xq0#0 xv1#0 xv2#0 xzn5#0 xzn6#0 xsu1#0 xsu5#0 xsu3#0 xsu6#0 xsu4#0}
    {xzn2#0 xdn#0 xvbn#0 xvbc#0 xnpc#0 xnpck#0 xcfn#0 xcfi#0 xcfd#0 xzn3#0 xsan#0 xzn7#0 xcms#0 xpdn#0}
    {xnca#0 xncb#0 xncb#1 xzn4#0}
    {xzp1#0 xq3#0 xq4#0 xq4#1 xq3#1 xv3#0 xv4#0 xzp4#0 xsu2#0 xpdp#0}
    {xpna#0 xpnb#0 xpnk#0 xsap#0 xvb#0 xzp2#0 xcfp#0 xcfk#0 xpnc#0 xpnv#0}
    {xpca#0 xzp3#0 xpcb#0 xpcb#1}
    {xpcb#2 xpcb#3}
    {xrd#0 xr0#0 xrv#0 xrv#1 xrd#1}
    {xrv#2 xrv#3 xrv#4}
    {xrd#2 xrcm1#0 xrcm1#1 xrcm1#2}
    {xrcm1#3 xrcm1#4 xrcm1#5}
    {xrcm1#6 xrcm1#7 xrcm2#0}
    {xrcm2#1 xrcm2#2 xrcm2#3}
    {xrcm2#4 xrcm2#5 xrcm2#6 xrcm2#7 xrd#3}
}
set ports {vdd vss pd vbn vbnc vbp vbpc vcmfb vbsa}

# Stop on the first error
# Magic would carry on after an error in a sourced script, so the drawing runs
# under catch and a failure leaves with a non-zero exit status.
set status [catch {
    # List every placed instance with its own nets
    foreach {name type w l nf count drain gate source} $table {
        for {set k 0} {$k < $count} {incr k} {
            set a $drain
            set b $source
            set kind $type
            if {$type eq "d"} {
                set kind r
            } elseif {$type eq "r" && $count > 1} {
                if {$k > 0} {set a ${name}_$k}
                if {$k < $count - 1} {set b ${name}_[expr {$k + 1}]}
            }
            set device($name#$k) [list $kind $w $l $nf $a [string map {- ""} $gate] $b]
        }
    }
    set listed [lsort [array names device]]
    set placed [lsort [join $rows]]
    if {$listed ne $placed} {
        error "the rows and the device list differ"
    }

    # Start the top cell
    file mkdir $build
    cellname rename (UNNAMED) bias
    load bias
    snap internal
    box values 0 0 0 0
    draw_rows bias
    write_gds bias $build/bias.gds
} message]
if {$status} {
    puts stderr "bias: $message"
    exit 1
}
quit -noprompt
