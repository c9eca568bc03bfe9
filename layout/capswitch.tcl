# Switch network layout

set build build/layout
set pitch 0.6
set gap 0.6
set type_gap 3.0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc round5 {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# Nets of the two sides, p first
set pairs {
    vinp vinn o1p o1n x1p x1n o2p o2n x2p x2n vrefp vrefn
    c1pb c1nb c2pb c2nb c3pb c3nb c4pb c4nb c3pt c3nt c4pt c4nt
}

# Devices of the p half and the shared DAC logic
# name type w l fingers drain gate source
# w is the width of one finger. The n half repeats the p half with its nets.
set devices {
    xin1pn   n 10 0.13 1 vinp ptrk c1pb
    xin2pn   n 10 0.13 1 vinp ptrk c2pb
    xfa1pn   n 10 0.13 3 o1p pa c1pb
    xfh2pn   n 10 0.13 3 o1p ph c2pb
    xso1pn   n 10 0.13 3 o2p ps c1pb
    xso2pn   n 10 0.13 3 o2p ps c2pb
    xba3pn   n 10 0.13 3 o1p pa c3pb
    xbh4pn   n 10 0.13 3 o1p ph c4pb
    xbs3pn   n 10 0.13 3 o2p ps c3pb
    xbs4pn   n 10 0.13 3 o2p ps c4pb
    xrc2pposn n 10 0.13 1 vrefp dac_a_pos c2pb
    xrc2pnegn n 10 0.13 1 vrefn dac_a_neg c2pb
    xrc2pmidn n 10 0.13 3 vcm dac_a_mid c2pb
    xrc1pposn n 10 0.13 1 vrefp dac_h_pos c1pb
    xrc1pnegn n 10 0.13 1 vrefn dac_h_neg c1pb
    xrc1pmidn n 10 0.13 3 vcm dac_h_mid c1pb
    xin1pp   p 10 0.13 1 vinp ptrkb c1pb
    xin2pp   p 10 0.13 1 vinp ptrkb c2pb
    xfa1pp   p 10 0.13 3 o1p pab c1pb
    xfh2pp   p 10 0.13 3 o1p phb c2pb
    xso1pp   p 10 0.13 3 o2p psb c1pb
    xso2pp   p 10 0.13 3 o2p psb c2pb
    xba3pp   p 10 0.13 3 o1p pab c3pb
    xbh4pp   p 10 0.13 3 o1p phb c4pb
    xbs3pp   p 10 0.13 3 o2p psb c3pb
    xbs4pp   p 10 0.13 3 o2p psb c4pb
    xrc2pposp p 10 0.13 1 vrefp dac_a_pos_b c2pb
    xrc2pnegp p 10 0.13 1 vrefn dac_a_neg_b c2pb
    xrc2pmidp p 10 0.13 3 vcm dac_a_mid_b c2pb
    xrc1pposp p 10 0.13 1 vrefp dac_h_pos_b c1pb
    xrc1pnegp p 10 0.13 1 vrefn dac_h_neg_b c1pb
    xrc1pmidp p 10 0.13 3 vcm dac_h_mid_b c1pb
    xrt1pn   n 10 0.13 3 o1p ptrke x1p
    xrs1pn   n 10 0.13 3 o1p pse x1p
    xta3pn   n 10 0.13 2 x2p pae c3pt
    xth4pn   n 10 0.13 2 x2p phe c4pt
    xts3pn   n 10 0.13 3 x2p ps c3pt
    xts4pn   n 10 0.13 3 x2p ps c4pt
    xr2pn    n 10 0.13 5 o2p pr2 x2p
    xrt1pp   p 10 0.13 3 o1p ptrkeb x1p
    xrs1pp   p 10 0.13 3 o1p pseb x1p
    xta3pp   p 10 0.13 2 x2p paeb c3pt
    xth4pp   p 10 0.13 2 x2p pheb c4pt
    xts3pp   p 10 0.13 3 x2p psb c3pt
    xts4pp   p 10 0.13 3 x2p psb c4pt
    xr2pp    p 10 0.13 5 o2p pr2b x2p
    xrt1pdn  n 10 0.13 6 o1n vss x1p
    xrt1pdp  p 10 0.13 6 o1n vdd x1p
    xr2pdn   n 10 0.13 5 o2n vss x2p
    xr2pdp   p 10 0.13 5 o2n vdd x2p
    xzp1     p 2 0.13 1 zero_mid dacp vdd
    xzp2     p 2 0.13 1 dac_zero dacn zero_mid
    xzn1     n 0.5 0.13 1 dac_zero dacp vss
    xzn2     n 0.5 0.13 1 dac_zero dacn vss
}

# Add the six select gates, each a NAND and an inverter
foreach {phase select} {a pos a neg h pos h neg} {
    set net dac_${phase}_$select
    set input [expr {$select eq "pos" ? "dacp" : "dacn"}]
    lappend devices \
        x${net}_pa p 2 0.13 1 ${net}_b p$phase vdd \
        x${net}_pb p 2 0.13 1 ${net}_b $input vdd \
        x${net}_na n 2 0.13 1 ${net}_b p$phase ${net}_stack \
        x${net}_nb n 2 0.13 1 ${net}_stack $input vss \
        x${net}_ip p 2 0.13 1 $net ${net}_b vdd \
        x${net}_in n 1 0.13 1 $net ${net}_b vss
}
foreach phase {a h} {
    set net dac_${phase}_mid
    lappend devices \
        x${net}_pa p 4 0.13 1 ${net}_b p$phase vdd \
        x${net}_pb p 4 0.13 1 ${net}_b dac_zero vdd \
        x${net}_na n 4 0.13 1 ${net}_b p$phase ${net}_stack \
        x${net}_nb n 4 0.13 1 ${net}_stack dac_zero vss \
        x${net}_ip p 6 0.13 1 $net ${net}_b vdd \
        x${net}_in n 3 0.13 1 $net ${net}_b vss
}

# Rows from the bottom up: half, wiring, ring tap, devices
# A mirrored row lists the p half from the west edge to the axis, and the n
# half follows in reverse. Wiring u takes drains and the gate up and sources
# down, and d the opposite. The plate lines and the summing-node lines each
# have a channel to themselves, and no gate or OTA output is wired into it.
set rows {
    {shared u d {xzn1 xzn2 xdac_a_pos_na xdac_a_pos_nb xdac_a_pos_in xdac_a_neg_na xdac_a_neg_nb
        xdac_a_neg_in xdac_a_mid_na xdac_a_mid_nb xdac_a_mid_in xdac_h_mid_in xdac_h_mid_nb
        xdac_h_mid_na xdac_h_neg_in xdac_h_neg_nb xdac_h_neg_na xdac_h_pos_in xdac_h_pos_nb
        xdac_h_pos_na}}
    {shared u d {xzp1 xzp2 xdac_a_pos_pa xdac_a_pos_pb xdac_a_pos_ip xdac_a_neg_pa xdac_a_neg_pb
        xdac_a_neg_ip xdac_a_mid_pa xdac_a_mid_pb xdac_a_mid_ip xdac_h_mid_ip xdac_h_mid_pb
        xdac_h_mid_pa xdac_h_neg_ip xdac_h_neg_pb xdac_h_neg_pa xdac_h_pos_ip xdac_h_pos_pb
        xdac_h_pos_pa}}
    {mirrored d d {xrc1pposn xrc1pnegn xrc1pmidn xso1pn xfa1pn xin1pn xin2pn xfh2pn xso2pn
        xrc2pmidn xrc2pnegn xrc2pposn xba3pn xbs3pn xbh4pn xbs4pn}}
    {mirrored u u {xrc1pposp xrc1pnegp xrc1pmidp xso1pp xfa1pp xin1pp xin2pp xfh2pp xso2pp
        xrc2pmidp xrc2pnegp xrc2pposp xba3pp xbs3pp xbh4pp xbs4pp}}
    {mirrored d d {xr2pp xr2pdp xts4pp xth4pp xts3pp xta3pp xrs1pp xrt1pp xrt1pdp
        xrt1pdn xrt1pn xrs1pn xta3pn xts3pn xth4pn xts4pn xr2pn xr2pdn}}
}

# Devices whose drain and source are both summing nodes or top plates
# Both go up, and the gate goes down.
set both_up {xta3pn xth4pn xts3pn xts4pn xta3pp xth4pp xts3pp xts4pp}

# Pins of layout/caparray.tcl in the array's own coordinates
# The plate lines leave the east edge on the array's layers and at its pin
# heights, so that the array can abut the east edge at the offset that the
# script prints.
set bottom_pins {c3pb 4.2 c3nb 2.9 c4pb 1.6 c4nb 0.3 c1pb -1.0 c2pb -2.3 c1nb -3.6 c2nb -4.9}
set top_pins {c3pt 77.1 c3nt 80.74 c4pt 88.02 c4nt 91.66 c1pt 98.94 c2pt 102.58 c1nt 106.22 c2nt 109.86}
set top_shields {84.38 95.3}
array set top_net {c3pt c3pt c3nt c3nt c4pt c4pt c4nt c4nt c1pt x1p c2pt x1p c1nt x1n c2nt x1n}

# Offsets of the rising top-plate lines from the middle of each half's summing row
# A line that rises higher lies further from the east edge, so no line of a
# half crosses another line of the same half.
set riser_offsets {x1p -4.6 c4pt 0.0 c3pt 4.6}

set ports {vdd vss vinp vinn o1p o1n x1p x1n o2p o2n x2p x2n vrefp vrefn vcm
    c1pb c2pb c3pt c3pb c4pt c4pb c1nb c2nb c3nt c3nb c4nt c4nb
    ptrk ptrkb ptrke ptrkeb pa pab pae paeb ph phb phe pheb ps psb pse pseb pr2 pr2b dacp dacn}

# Stop on the first error
# Magic would carry on after an error in a sourced script, so the drawing runs
# under catch and a failure leaves with a non-zero exit status.
set status [catch {
    # Start the top cell
    file mkdir $build
    cellname rename (UNNAMED) capswitch
    load capswitch
    snap internal
    box values 0 0 0 0

    foreach {p n} $pairs {
        set mirror($p) $n
        set twin($n) $p
    }
    foreach {name type w l nf drain gate source} $devices {
        set device($name) [list $type $w $l $nf $drain $gate $source]
    }

    # Give a net its side and the name of its p-side twin
    # The references swap between the halves but are shared lines. A net of
    # the other side (the cancelling switches' outputs) has a track of its own
    # in each half.
    proc side_net {net half} {
        global mirror twin
        if {$net in {vrefp vrefn}} {
            if {$half eq "n"} {
                set net [expr {$net eq "vrefp" ? "vrefn" : "vrefp"}]
            }
            return [list $net $net c]
        }
        if {[info exists twin($net)]} {
            set actual [expr {$half eq "n" ? $twin($net) : $net}]
            return [list $actual ${net}_cross$half c]
        }
        if {![info exists mirror($net)]} {
            return [list $net $net c]
        }
        if {$half eq "n"} {
            return [list $mirror($net) $net n]
        }
        return [list $net $net p]
    }

    # Generate each device cell once
    proc device_cell {type w l nf} {
        global cells
        set key "$type $w $l $nf"
        if {![info exists cells($key)]} {
            set generator [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
            set cells($key) [magic::gencell_makecell $generator w $w l $l nf $nf m 1 \
                guard 1 conn_gates 1 gate_ring 0 viagate 0 viasrc 0 viadrn 0 \
                topc 1 botc 1 full_metal 1 doports 0]
            if {[cellname list property $cells($key) FIXED_BBOX] eq ""} {
                error "the generator drew no $key device"
            }
        }
        return $cells($key)
    }

    proc half_width {name} {
        global device
        lassign $device($name) type w l nf
        return [expr {$nf * ($l + 0.38) / 2.0 + 0.51}]
    }

    # Lay out each row along x about the axis at x = 0
    # Entries are name, half, centre x. NMOS and PMOS neighbours keep the
    # wider gap for their wells.
    set layout {}
    foreach row $rows {
        lassign $row kind wiring tap names
        set items {}
        set x 0.0
        set previous ""
        foreach name $names {
            set type [lindex $device($name) 0]
            if {$previous ne ""} {
                set x [expr {$x + ($type eq $previous ? $gap : $type_gap)}]
            }
            set hx [half_width $name]
            lappend items [list $name [expr {$x + $hx}]]
            set x [expr {$x + 2 * $hx}]
            set previous $type
        }
        set entries {}
        if {$kind eq "shared"} {
            foreach item $items {
                lassign $item name xc
                lappend entries [list $name c [round5 [expr {$xc - $x / 2.0}]]]
            }
        } else {
            set shift [expr {-$x - $gap / 2.0}]
            foreach item $items {
                lassign $item name xc
                set xc [round5 [expr {$xc + $shift}]]
                lappend entries [list $name p $xc]
                lappend entries [list $name n [expr {-$xc}]]
            }
        }
        lappend layout $entries
    }

    # List the channel nets above and below each row, by their p-side names
    proc terminal_sides {name wiring} {
        global both_up
        if {[lsearch $both_up $name] >= 0} {
            return {t t b}
        }
        if {$wiring eq "u"} {
            return {t b t}
        }
        return {b t b}
    }

    set index 0
    foreach row $rows entries $layout {
        lassign $row kind wiring tap names
        set top {}
        set bottom {}
        set height 0.0
        foreach entry $entries {
            lassign $entry name half xc
            lassign $device($name) type w l nf drain gate source
            lassign [terminal_sides $name $wiring] drain_side source_side gate_side
            set rail [expr {$type eq "n" ? "vss" : "vdd"}]
            set tap_side [expr {$tap eq "u" ? "t" : "b"}]
            foreach net [list $drain $source $gate $rail] side [list $drain_side $source_side $gate_side $tap_side] {
                set net [lindex [side_net $net $half] 1]
                set list [expr {$side eq "t" ? "top" : "bottom"}]
                if {[lsearch [set $list] $net] < 0} {lappend $list $net}
            }
            set hy [expr {$w / 2.0 + 0.59}]
            if {$hy > $height} {set height $hy}
        }
        set channel($index.t) [lsort $top]
        set channel($index.b) [lsort $bottom]
        set row_height($index) $height
        incr index
    }

    # Stack the rows with their channels
    # The plate lines between the two bottom-plate rows are the lines that
    # leave for the array, at the heights of its pins, so they take no tracks.
    foreach {pin yarray} $bottom_pins {
        set canonical [string replace $pin 2 2 p]
        foreach key {2.t 3.b} {
            set channel($key) [lsearch -all -inline -not -exact $channel($key) $canonical]
        }
    }
    puts "capswitch: placing [llength $rows] rows of devices"
    set y 0.0
    for {set index 0} {$index < [llength $rows]} {incr index} {
        if {$index == 3} {
            set band_offset [round5 [expr {$y - 1.0 - [lindex $bottom_pins end]}]]
            set y [expr {$band_offset + [lindex $bottom_pins 1] + 0.4}]
        }
        set height $row_height($index)
        set ybottom [expr {$y + [llength $channel($index.b)] * $pitch + 0.6}]
        set k 0
        foreach net $channel($index.b) {
            set track_y($index.b.$net) [round5 [expr {$ybottom - 0.9 - $k * $pitch}]]
            incr k
        }
        set row_y($index) [round5 [expr {$ybottom + $height + 0.5}]]
        set ytop [expr {$row_y($index) + $height + 0.5}]
        set k 0
        foreach net $channel($index.t) {
            set track_y($index.t.$net) [round5 [expr {$ytop + 0.9 + $k * $pitch}]]
            incr k
        }
        set y [expr {$ytop + 0.9 + [llength $channel($index.t)] * $pitch + 1.5}]
    }
    foreach {pin yarray} $bottom_pins {
        set tag [string index $pin 2]
        set canonical [string replace $pin 2 2 p]
        set band_y($pin) [round5 [expr {$band_offset + $yarray}]]
        foreach key {2.t 3.b} {
            set track_y($key.$canonical.$tag) $band_y($pin)
        }
    }
    set summing_row [expr {[llength $rows] - 1}]
    set summing_top $y

    # Check that the summing row stays under the top-plate pins
    set first_top [expr {$band_offset + [lindex $top_pins 1]}]
    if {$summing_top + 6.0 > $first_top - 2.0} {
        error "the summing row reaches [format %.2f $summing_top] um, too close to the top-plate pins at [format %.2f $first_top] um"
    }

    # Place the devices
    set placed {}
    set east 0.0
    for {set index 0} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rows $index] kind wiring tap names
        foreach entry [lindex $layout $index] {
            lassign $entry name half xc
            lassign $device($name) type w l nf drain gate source
            set yc $row_y($index)
            set cell [device_cell $type $w $l $nf]
            box values ${xc}um ${yc}um ${xc}um ${yc}um
            getcell $cell child 0 0
            identify ${name}_$half
            set hx [half_width $name]
            if {$xc + $hx > $east} {set east [expr {$xc + $hx}]}
            lappend placed [list $index $name $half $xc $yc $wiring [expr {$tap eq "u" ? "t" : "b"}]]
        }
    }
    set east [round5 [expr {$east + 2.0}]]

    # Check the placement, since Magic reports a failed getcell without an error
    set count 0
    foreach {key cell} [array get cells] {
        incr count [llength [lsearch -all -glob [cellname list instances $cell] x*]]
    }
    if {$count != [llength $placed]} {
        error "placed $count devices instead of [llength $placed]"
    }

    # Record a terminal on its track
    set reach [dict create]
    proc reach_track {key x {net ""}} {
        global reach key_nets
        if {$net ne ""} {set key_nets($key) $net}
        if {![dict exists $reach $key]} {
            dict set reach $key [list $x $x]
        } else {
            lassign [dict get $reach $key] xmin xmax
            dict set reach $key [list [expr {min($xmin, $x)}] [expr {max($xmax, $x)}]]
        }
    }

    # Find the height of a track, or of a plate line
    proc track {key tag} {
        global track_y
        if {[info exists track_y($key.$tag)]} {
            return $track_y($key.$tag)
        }
        return $track_y($key)
    }

    # Wire each device to its tracks
    # Drains and sources leave their strips on Metal2 at the end that faces
    # their channel. The gate is taken from the bar at a source strip, at the
    # end that no source leaves from.
    puts "capswitch: wiring [llength $placed] devices"
    foreach entry $placed {
        lassign $entry row name half xc yc wiring tap
        lassign $device($name) type w l nf drain gate source
        lassign [terminal_sides $name $wiring] drain_side source_side gate_side
        set p [expr {$l + 0.38}]
        set hx [half_width $name]
        set hy [expr {$w / 2.0 + 0.59}]
        set rail [expr {$type eq "n" ? "vss" : "vdd"}]

        # Drains and sources through a via at the strip end
        # The strips carry no Metal2 along their length, which keeps the
        # coupling across each switch low.
        foreach net [list $drain $source] side [list $drain_side $source_side] first {0 1} {
            lassign [side_net $net $half] net canonical tag
            set key "$row.$side.$canonical"
            set yt [track $key $tag]
            for {set k $first} {$k <= $nf} {incr k 2} {
                set xs [round5 [expr {$xc + ($k - $nf / 2.0) * $p}]]
                if {$side eq "t"} {
                    set ys [round5 [expr {$yc + $w / 2.0 - 0.24}]]
                    rect metal2 [expr {$xs - 0.1}] $ys [expr {$xs + 0.1}] $yt
                } else {
                    set ys [round5 [expr {$yc - $w / 2.0 + 0.24}]]
                    rect metal2 [expr {$xs - 0.1}] $yt [expr {$xs + 0.1}] $ys
                }
                via via1 $xs $ys 0.1
                rect metal2 [expr {$xs - 0.15}] [expr {$ys - 0.1}] [expr {$xs + 0.15}] [expr {$ys + 0.1}]
                via via2 $xs $yt
                reach_track "$key.$tag" $xs $net
            }
        }

        # Gate from the bar at a source strip
        lassign [side_net $gate $half] net canonical tag
        set kg [expr {$nf / 2 - (($nf / 2) % 2 == 0 ? 1 : 0)}]
        if {$kg < 1} {set kg 1}
        set xg [round5 [expr {$xc + ($kg - $nf / 2.0) * $p}]]
        set key "$row.$gate_side.$canonical"
        set yt [track $key $tag]
        if {$gate_side eq "t"} {
            set yg [round5 [expr {$yc + $w / 2.0 + 0.22}]]
            rect metal2 [expr {$xg - 0.1}] $yg [expr {$xg + 0.1}] $yt
        } else {
            set yg [round5 [expr {$yc - $w / 2.0 - 0.22}]]
            rect metal2 [expr {$xg - 0.1}] $yt [expr {$xg + 0.1}] $yg
        }
        rect metal1 [expr {$xg - 0.15}] [expr {$yg - 0.105}] [expr {$xg + 0.15}] [expr {$yg + 0.105}]
        via via1 $xg $yg 0.1
        rect metal2 [expr {$xg - 0.15}] [expr {$yg - 0.1}] [expr {$xg + 0.15}] [expr {$yg + 0.1}]
        via via2 $xg $yt
        reach_track "$key.$tag" $xg $net

        # Widen the other bar of a single finger for the Metal1 area rule
        if {$nf == 1} {
            set yo [round5 [expr {2 * $yc - $yg}]]
            rect metal1 [expr {$xc - 0.255}] [expr {$yo - 0.105}] [expr {$xc + 0.255}] [expr {$yo + 0.105}]
        }

        # Tap the ring at a west corner
        set xr [round5 [expr {$xc - $hx}]]
        set key "$row.$tap.$rail"
        set yt $track_y($key)
        if {$tap eq "t"} {
            set yr [round5 [expr {$yc + $hy}]]
            rect metal2 [expr {$xr - 0.1}] [expr {$yr - 0.15}] [expr {$xr + 0.1}] $yt
        } else {
            set yr [round5 [expr {$yc - $hy}]]
            rect metal2 [expr {$xr - 0.1}] $yt [expr {$xr + 0.1}] [expr {$yr + 0.15}]
        }
        rect metal1 [expr {$xr - 0.15}] [expr {$yr - 0.15}] [expr {$xr + 0.15}] [expr {$yr + 0.15}]
        via via1 $xr $yr 0.1
        via via2 $xr $yt
        reach_track "$key.c" $xr $rail
    }

    # Find each net's keys
    proc key_net {key} {
        global key_nets
        return $key_nets($key)
    }
    set netkeys [dict create]
    dict for {key span} $reach {
        dict lappend netkeys [key_net $key] $key
    }

    # Give every net that leaves its channel, and every other port, a Metal4 trunk
    # Nets of the p half take a slot near the middle of their terminals and the
    # n half the mirrored slot. Shared nets follow, vss first on the axis.
    set sensitive {x1p x1n x2p x2n c3pt c3nt c4pt c4nt}
    set wanted_p {}
    set wanted_c {}
    dict for {net keys} $netkeys {
        if {$net in $sensitive || [string match c??b $net]} continue
        if {[llength $keys] > 1 || [lsearch $ports $net] >= 0} {
            set sum 0.0
            foreach key $keys {
                lassign [dict get $reach $key] xmin xmax
                set sum [expr {$sum + ($xmin + $xmax) / 2.0}]
            }
            set centre [expr {$sum / [llength $keys]}]
            set tags [lmap key $keys {lindex [split $key .] 3}]
            set tag [expr {"p" in $tags ? "p" : ("n" in $tags ? "n" : "c")}]
            if {$tag eq "p"} {
                lappend wanted_p [list $net $centre]
            } elseif {$tag eq "c"} {
                lappend wanted_c [list $net [expr {$net eq "vss" ? -1e9 : $centre}]]
            }
        }
    }
    set taken {}
    set trunk_x [dict create]
    foreach item [lsort -real -index 1 $wanted_p] {
        lassign $item net x
        set slot [expr {round($x / $pitch)}]
        for {set step 0} {1} {incr step} {
            set try [expr {$step % 2 ? $slot + ($step + 1) / 2 : $slot - $step / 2}]
            if {$try < 0 && [lsearch $taken $try] < 0 && [lsearch $taken [expr {-$try}]] < 0} break
        }
        lappend taken $try [expr {-$try}]
        dict set trunk_x $net [round5 [expr {$try * $pitch}]]
        dict set trunk_x $mirror($net) [round5 [expr {-$try * $pitch}]]
    }
    foreach item [lsort -real -index 1 $wanted_c] {
        lassign $item net x
        set slot [expr {$net eq "vss" ? 0 : round($x / $pitch)}]
        for {set step 0} {1} {incr step} {
            set try [expr {$step % 2 ? $slot + ($step + 1) / 2 : $slot - $step / 2}]
            if {[lsearch $taken $try] < 0} break
        }
        lappend taken $try
        dict set trunk_x $net [round5 [expr {$try * $pitch}]]
    }

    # Draw the tracks
    # A track spans its terminals and its trunk, and is at least 0.6 um long
    # for the Metal3 area rule.
    dict for {key span} $reach {
        lassign [split $key .] row side canonical tag
        set net [key_net $key]
        lassign $span xstart xend
        if {[string match c??b $net]} {
            set plate_west($net) [expr {min($xstart, [info exists plate_west($net)] ? $plate_west($net) : $xstart)}]
            continue
        }
        set yt $track_y($row.$side.$canonical)
        if {[dict exists $trunk_x $net]} {
            set xt [dict get $trunk_x $net]
            set xstart [expr {min($xstart, $xt)}]
            set xend [expr {max($xend, $xt)}]
        }
        if {$xend < $xstart + 0.3} {set xend [expr {$xstart + 0.3}]}
        rect metal3 [expr {$xstart - 0.15}] [expr {$yt - 0.15}] [expr {$xend + 0.15}] [expr {$yt + 0.15}]
        set track_span($key) [list $xstart $xend $yt]
    }

    # Draw the plate lines and label them at the east edge
    puts "capswitch: wiring the plate lines to the east edge"
    foreach {pin yarray} $bottom_pins {
        set yb $band_y($pin)
        rect metal3 [expr {$plate_west($pin) - 0.4}] [expr {$yb - 0.4}] $east [expr {$yb + 0.4}]
        box values [expr {$east - 0.5}]um ${yb}um [expr {$east - 0.5}]um ${yb}um
        label $pin c metal3
        port make
    }

    # Draw the trunks, and label those of the ports
    dict for {net xt} $trunk_x {
        set ylow 1e9
        set yhigh -1e9
        foreach key [dict get $netkeys $net] {
            lassign [split $key .] row side canonical tag
            set yt $track_y($row.$side.$canonical)
            via via3 $xt $yt
            set ylow [expr {min($ylow, $yt)}]
            set yhigh [expr {max($yhigh, $yt)}]
        }
        set trunk_top($net) [expr {$yhigh + 1.0}]
        rect metal4 [expr {$xt - 0.15}] [expr {$ylow - 0.15}] [expr {$xt + 0.15}] $trunk_top($net)
        if {[lsearch $ports $net] >= 0} {
            box values ${xt}um [expr {$yhigh + 0.7}]um ${xt}um [expr {$yhigh + 0.7}]um
            label $net c metal4
            port make
        }
    }

    # Label the OTA2 summing nodes on their tracks
    foreach net {x2p x2n} {
        set tag [expr {$net eq "x2p" ? "p" : "n"}]
        lassign $track_span($summing_row.t.x2p.$tag) xstart xend yt
        set xl [expr {$tag eq "p" ? $xstart - 1.0 : $xend + 1.0}]
        rect metal3 [expr {$xl - 0.15}] [expr {$yt - 0.15}] [expr {$xl + 0.15}] [expr {$yt + 0.15}]
        rect metal3 [expr {min($xl, $xstart)}] [expr {$yt - 0.15}] [expr {max($xl, $xend)}] [expr {$yt + 0.15}]
        box values ${xl}um ${yt}um ${xl}um ${yt}um
        label $net c metal3
        port make
    }

    # Raise the top plates and the OTA1 summing nodes to the array's pins
    # Each line climbs from its track on TopMetal2 and turns east on TopMetal1.
    puts "capswitch: wiring the top-plate lines to the east edge"
    foreach entry [lsearch -all -inline -index 1 [lindex $layout $summing_row] p] {
        lassign $entry name half xc
        if {[lindex $device($name) 0] eq "p"} {
            set pmos_end $xc
        } elseif {![info exists nmos_start]} {
            set nmos_start $xc
        }
    }
    set middle [round5 [expr {($pmos_end + $nmos_start) / 2.0}]]
    set riser_top [dict create]
    foreach {pin yarray} $top_pins {
        set net $top_net($pin)
        set y [round5 [expr {$band_offset + $yarray}]]
        dict lappend riser_top $net $y
        set feeder($pin) $y
    }
    set west_feeder $east
    foreach {canonical offset} $riser_offsets {
        foreach tag {p n} {
            set net [expr {$tag eq "p" ? $canonical : $mirror($canonical)}]
            set x [round5 [expr {$tag eq "p" ? $middle + $offset : -($middle + $offset)}]]
            lassign $track_span($summing_row.t.$canonical.$tag) xstart xend yt
            if {$x < $xstart || $x > $xend} {
                error "the $net riser at $x um misses its track ($xstart to $xend um)"
            }
            set west_feeder [expr {min($west_feeder, $x)}]
            via via3 $x $yt
            rect metal4 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.9}]
            via via4 $x [expr {$yt + 0.75}]
            rect metal5 [expr {$x - 0.5}] [expr {$yt + 0.25}] [expr {$x + 0.5}] [expr {$yt + 2.5}]
            via via5 $x [expr {$yt + 1.9}] 0.31
            rect metal6 [expr {$x - 1.0}] [expr {$yt + 1.0}] [expr {$x + 1.0}] [expr {$yt + 6.0}]
            via via6 $x [expr {$yt + 4.9}] 0.95
            set high [tcl::mathfunc::max {*}[dict get $riser_top $net]]
            rect metal7 [expr {$x - 1.0}] [expr {$yt + 3.9}] [expr {$x + 1.0}] [expr {$high + 1.0}]
            foreach y [dict get $riser_top $net] {
                via via6 $x $y 0.95
                rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] $east [expr {$y + 1.0}]
            }
        }
    }
    foreach {pin yarray} $top_pins {
        set net $top_net($pin)
        if {[info exists labelled($net)]} continue
        set labelled($net) 1
        set y $feeder($pin)
        box values [expr {$east - 1.0}]um ${y}um [expr {$east - 1.0}]um ${y}um
        label $net c metal6
        port make
    }

    # Lay the vss lines between the top-plate groups, as in the array
    # They land on the vss trunk, which climbs past the summing row on the axis.
    set vss_x [dict get $trunk_x vss]
    set shield_top [round5 [expr {$band_offset + [lindex $top_shields end]}]]
    rect metal4 [expr {$vss_x - 0.15}] $trunk_top(vss) [expr {$vss_x + 0.15}] [expr {$shield_top + 0.5}]
    foreach yarray $top_shields {
        set y [round5 [expr {$band_offset + $yarray}]]
        rect metal6 [expr {$west_feeder - 1.0}] [expr {$y - 0.95}] $east [expr {$y + 0.95}]
        via via4 $vss_x $y
        rect metal5 [expr {$vss_x - 0.5}] [expr {$y - 0.5}] [expr {$vss_x + 0.5}] [expr {$y + 0.5}]
        via via5 $vss_x $y 0.31
    }

    # Report where the array abuts
    # The array's west edge lies 6.4 um west of its origin.
    puts "capswitch: the array abuts the east edge with its origin at ([format %.2f [expr {$east + 6.4}]], [format %.2f $band_offset]) um"

    # Write the GDS
    select top cell
    puts "capswitch: [dict size $trunk_x] trunks, bounding box [box values]"
    puts "capswitch: writing $build/capswitch.gds"
    gds write $build/capswitch.gds
} message]
if {$status} {
    puts stderr "capswitch: $message"
    exit 1
}
quit -noprompt
