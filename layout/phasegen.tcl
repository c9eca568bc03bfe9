# Phase generator layout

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

# Read a SPICE number with its scale suffix
proc spice_value {text} {
    set scales {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[kmunpf])?$} $text -> value suffix]} {
        error "not a number: $text"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return [expr {double($value)}]
}

# Evaluate a parameter, a number or a braced expression of parameters
proc param_value {text scope} {
    if {[string index $text 0] ne "\{"} {
        if {[dict exists $scope $text]} {
            return [dict get $scope $text]
        }
        return [spice_value $text]
    }
    set body [string range $text 1 end-1]
    regsub -all {([0-9.]+)u\M} $body {(\1e-6)} body
    foreach name [lsort -decreasing [dict keys $scope]] {
        regsub -all "\\m$name\\M" $body [dict get $scope $name] body
    }
    return [expr $body]
}

# Read the subcircuits of a schematic
proc read_schematic {path} {
    set handle [open $path r]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        regsub {\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle

    set subckts [dict create]
    set stack {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -- [lindex $words 0] {
            .subckt {
                set ports {}
                set defaults [dict create]
                foreach word [lrange $words 2 end] {
                    if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                        dict set defaults [string tolower $key] [spice_value $value]
                    } else {
                        lappend ports $word
                    }
                }
                lappend stack [list [lindex $words 1] $ports $defaults {}]
            }
            .ends {
                lassign [lindex $stack end] name ports defaults body
                set stack [lrange $stack 0 end-1]
                dict set subckts $name [list $ports $defaults $body]
            }
            default {
                if {[llength $stack] == 0} {
                    error "$path: a line outside every subcircuit: $line"
                }
                set top [lindex $stack end]
                lset top 3 [concat [lindex $top 3] [list $words]]
                lset stack end $top
            }
        }
    }
    return $subckts
}

# Flatten one subcircuit into its kit devices
# Each device is named by its instance path joined with dots, and each inner
# net by its path too. A MOS gives {type finger-width l fingers drain gate
# source}, a resistor {r w l 1 a {} b} and a capacitor {c w l 1 top {} bottom}.
proc flatten {subckts name {prefix ""} {nets {}} {scope {}}} {
    lassign [dict get $subckts $name] ports defaults body
    set params [dict merge $defaults $scope]
    set found {}
    foreach words $body {
        set instance $prefix[lindex $words 0]
        set nodes {}
        set values [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set values [string tolower $key] [param_value $value $params]
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set mapped {}
        foreach node $nodes {
            if {[dict exists $nets $node]} {
                lappend mapped [dict get $nets $node]
            } elseif {$prefix eq ""} {
                lappend mapped $node
            } else {
                lappend mapped [string range $prefix 0 end-1]_$node
            }
        }
        switch -- $model {
            sg13_lv_nmos - sg13_lv_pmos {
                lassign $mapped drain gate source
                set fingers [expr {[dict exists $values ng] ? round([dict get $values ng]) : 1}]
                set width [round5 [expr {[dict get $values w] * 1e6 / $fingers}]]
                set length [round5 [expr {[dict get $values l] * 1e6}]]
                set type [expr {$model eq "sg13_lv_nmos" ? "n" : "p"}]
                lappend found $instance [list $type $width $length $fingers $drain $gate $source]
            }
            rppd {
                lassign $mapped a b
                set width [round5 [expr {[dict get $values w] * 1e6}]]
                set length [round5 [expr {[dict get $values l] * 1e6}]]
                lappend found $instance [list r $width $length 1 $a {} $b]
            }
            cap_cmim {
                lassign $mapped top bottom
                set width [round5 [expr {[dict get $values w] * 1e6}]]
                lappend found $instance [list c $width $width 1 $top {} $bottom]
            }
            default {
                if {![dict exists $subckts $model]} {
                    error "$instance: no subcircuit $model"
                }
                set inner [lindex [dict get $subckts $model] 0]
                if {[llength $inner] != [llength $mapped]} {
                    error "$instance: [llength $mapped] nodes for the [llength $inner] ports of $model"
                }
                set map [dict create]
                foreach port $inner node $mapped {
                    dict set map $port $node
                }
                lappend found {*}[flatten $subckts $model ${instance}. $map $values]
            }
        }
    }
    return $found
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

# Rows from the bottom up
# Each phase has its own NMOS and PMOS rows, in signal order from the grant
# to the drivers, and a row above them with its delay resistors and
# capacitors, which keeps the RC nodes short. The main driver of a phase and
# that of its complement stand side by side at the row end, so both lines
# leave from the same place.
set shared {xpdb xpdh xhead xfoot1 xfoot2 xclamph xclampl xclk xtrkb xab xhb xsb
    xrq_trk xrq_a xrq_h xrq_s xrq_pr2 xclkgb xcmpb xdclk xstb xstb1 xstb2}
set order {xslice_%s.xg xslice_%s.xd xslice_%s.xm xslice_%s.xe xidle_%s xearly_%s
    xmain_%s.xi1 xmain_%s.xc1 xmain_%s.xc2 xmain_%s.xi2 xmain_%s.xc3}
set phases {trk a h s pr2}

set ports {vdd vss clk pd trk s a h cmp_en ptrk ptrkb ptrke ptrkeb pa pab pae paeb
    ph phb phe pheb ps psb pse pseb pr2 pr2b strobe}

# Stop on the first error
# Magic would carry on after an error in a sourced script, so the drawing runs
# under catch and a failure leaves with a non-zero exit status.
set status [catch {
    # Flatten the schematic
    set found [flatten [read_schematic cells/phasegen.sp] phasegen]
    foreach {name entry} $found {
        set device($name) $entry
    }
    puts "phasegen: [expr {[llength $found] / 2}] devices in the schematic"

    # Sort the devices into rows
    proc pick {prefixes type} {
        global device
        set picked {}
        foreach prefix $prefixes {
            foreach name [lsort -dictionary [array names device]] {
                if {($name eq $prefix || [string match $prefix.* $name])
                        && [lindex $device($name) 0] eq $type} {
                    lappend picked $name
                }
            }
        }
        return $picked
    }
    set rows {}
    lappend rows [pick $shared n] [pick $shared p] [concat [pick $shared r] [pick $shared c]]
    foreach phase $phases {
        set prefixes [string map [list %s $phase] $order]
        lappend rows [pick $prefixes n] [pick $prefixes p] [concat [pick $prefixes r] [pick $prefixes c]]
    }

    # Check that every device has its place
    set count [llength [join $rows]]
    if {$count != [array size device]} {
        error "$count of [array size device] devices placed"
    }

    # Start the top cell
    file mkdir $build
    cellname rename (UNNAMED) phasegen
    load phasegen
    snap internal
    box values 0 0 0 0
    draw_rows phasegen

    write_gds phasegen $build/phasegen.gds
} message]
if {$status} {
    puts stderr "phasegen: $message"
    exit 1
}
quit -noprompt
