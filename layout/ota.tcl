# OTA layout

set build build/layout
set pitch 0.6
set gap 0.6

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

# Device list
# name type w l fingers instances drain gate source
# w is the width of one finger. Split devices are placed as separate instances.
set devices {
    xmt   n 4    0.3  8  2 tail vbn vss
    xm1   n 5    0.5  6  2 fp inp tail
    xm2   n 5    0.5  6  2 fn inn tail
    xcnp  n 5    0.5  10 2 outp gnp sp
    xcnn  n 5    0.5  10 2 outn gnn sn
    xkp   n 4    0.5  4  2 sp cmc vss
    xkn   n 4    0.5  4  2 sn cmc vss
    xbnmdp n 5   0.5  2  1 bndp bndp vss
    xbncop n 5   0.5  2  1 gnp vbc bnop
    xbnmop n 5   0.5  2  1 bnop bndp vss
    xbnmdn n 5   0.5  2  1 bndn bndn vss
    xbncon n 5   0.5  2  1 gnn vbc bnon
    xbnmon n 5   0.5  2  1 bnon bndn vss
    xbpmdp n 5   0.5  2  1 bpdp bpdp vss
    xbpcop n 5   0.5  2  1 gpp vbc bpop
    xbpmop n 5   0.5  2  1 bpop bpdp vss
    xbpmdn n 5   0.5  2  1 bpdn bpdn vss
    xbpcon n 5   0.5  2  1 gpn vbc bpon
    xbpmon n 5   0.5  2  1 bpon bpdn vss
    xbcn  n 0.5  3    2  1 vbc vbc vss
    xfsp  n 1    2    4  1 vdd fp fpl
    xfkp  n 2    0.3  4  1 fpl vbn vss
    xfsn  n 1    2    4  1 vdd fn fnl
    xfkn  n 2    0.3  4  1 fnl vbn vss
    xfsr  n 1    2    2  1 vdd vbpc vbpcl
    xfkr  n 2.1  0.3  2  1 vbpcl vbn vss
    xr1tpn n 0.5 0.13 2  1 rtp cf1 vcm
    xr1bpn n 0.5 0.13 2  1 rbp cf1 vcmfb
    xr1tnn n 0.5 0.13 2  1 rtn cf1 vcm
    xr1bnn n 0.5 0.13 2  1 rbn cf1 vcmfb
    xr2tpn n 0.5 0.13 2  1 rtp cf2 outp
    xr2bpn n 0.5 0.13 2  1 rbp cf2 cmc
    xr2tnn n 0.5 0.13 2  1 rtn cf2 outn
    xr2bnn n 0.5 0.13 2  1 rbn cf2 cmc
    xi1tpn n 0.5 0.13 2  1 rtp init vcm
    xi1bpn n 0.5 0.13 2  1 rbp init vcmfb
    xi1tnn n 0.5 0.13 2  1 rtn init vcm
    xi1bnn n 0.5 0.13 2  1 rbn init vcmfb
    xipn  n 5    0.13 2  1 outp init vcm
    xinn  n 5    0.13 2  1 outn init vcm
    xicn  n 1    0.13 2  1 cmc init vcmfb
    xzcm  n 0.5  0.13 2  1 cmc pd vss
    xzgnp n 0.5  0.13 2  1 gnp pd vss
    xzgnn n 0.5  0.13 2  1 gnn pd vss
    xsp   p 5    0.3  7  2 fp vbp vdd
    xsn   p 5    0.3  7  2 fn vbp vdd
    xcpp  p 5    0.3  12 2 outp gpp fp
    xcpn  p 5    0.3  12 2 outn gpn fn
    xbnt1 p 5    0.3  6  1 bnsp vbp vdd
    xbn1p p 5    0.5  4  1 gnp sp bnsp
    xbn2p p 5    0.5  4  1 bndp vbnc bnsp
    xbnt2 p 5    0.3  6  1 bnsn vbp vdd
    xbn1n p 5    0.5  4  1 gnn sn bnsn
    xbn2n p 5    0.5  4  1 bndn vbnc bnsn
    xbpt1 p 5    0.3  2  1 bpsp vbp vdd
    xbp1p p 5    0.3  6  1 gpp fpl bpsp
    xbp2p p 5    0.3  6  1 bpdp vbpcl bpsp
    xbpt2 p 5    0.3  2  1 bpsn vbp vdd
    xbp1n p 5    0.3  6  1 gpn fnl bpsn
    xbp2n p 5    0.3  6  1 bpdn vbpcl bpsn
    xbcp  p 1    0.3  2  1 vbc vbp vdd
    xr1tpp p 0.5 0.13 2  1 rtp cf1b vcm
    xr1bpp p 0.5 0.13 2  1 rbp cf1b vcmfb
    xr1tnp p 0.5 0.13 2  1 rtn cf1b vcm
    xr1bnp p 0.5 0.13 2  1 rbn cf1b vcmfb
    xr2tpp p 0.5 0.13 2  1 rtp cf2b outp
    xr2bpp p 0.5 0.13 2  1 rbp cf2b cmc
    xr2tnp p 0.5 0.13 2  1 rtn cf2b outn
    xr2bnp p 0.5 0.13 2  1 rbn cf2b cmc
    xi1tpp p 0.5 0.13 2  1 rtp initb vcm
    xi1bpp p 0.5 0.13 2  1 rbp initb vcmfb
    xi1tnp p 0.5 0.13 2  1 rtn initb vcm
    xi1bnp p 0.5 0.13 2  1 rbn initb vcmfb
    xipp  p 5    0.13 2  1 outp initb vcm
    xinp  p 5    0.13 2  1 outn initb vcm
    xicp  p 1    0.13 2  1 cmc initb vcmfb
}

# Rows from the bottom up
# Matched pairs are split in two and placed A B B A about the row centre. Each
# booster sits next to the cascodes it drives, which keeps its output short.
set rows {
    {xmt.0 xm1.0 xm2.0 xm2.1 xm1.1 xmt.1}
    {xcnp.0 xcnn.0 xkp.0 xkn.0 xkn.1 xkp.1 xcnn.1 xcnp.1}
    {xbnt1.0 xbn1p.0 xbn2p.0 xbcp.0 xbn2n.0 xbn1n.0 xbnt2.0}
    {xbnmop.0 xbncop.0 xbnmdp.0 xbcn.0 xbnmdn.0 xbncon.0 xbnmon.0}
    {xfkp.0 xfsp.0 xfkr.0 xfsr.0 xfsn.0 xfkn.0}
    {xr1tpn.0 xr1bpn.0 xr2tpn.0 xr2bpn.0 xi1tpn.0 xi1bpn.0 xipn.0 xzgnp.0 xzcm.0 xicn.0
     xzgnn.0 xinn.0 xi1bnn.0 xi1tnn.0 xr2bnn.0 xr2tnn.0 xr1bnn.0 xr1tnn.0}
    {xsp.0 xsn.0 xsn.1 xsp.1}
    {xcpp.0 xcpn.0 xcpn.1 xcpp.1}
    {xbpmop.0 xbpcop.0 xbpmdp.0 xbpmdn.0 xbpcon.0 xbpmon.0}
    {xbpt1.0 xbp1p.0 xbp2p.0 xbp2n.0 xbp1n.0 xbpt2.0}
    {xr1tpp.0 xr1bpp.0 xr2tpp.0 xr2bpp.0 xi1tpp.0 xi1bpp.0 xipp.0 xicp.0
     xinp.0 xi1bnp.0 xi1tnp.0 xr2bnp.0 xr2tnp.0 xr1bnp.0 xr1tnp.0}
}

# Capacitors: name width top-plate bottom-plate
set capacitors {
    xcgp 9 gnp vss
    xcsp 4 rtp rbp
    xcmp 8 outp cmc
    xcmn 8 outn cmc
    xcsn 4 rtn rbn
    xcgn 9 gnn vss
}

set ports {vdd vss inp inn outp outn vcm vbn vbnc vbp vbpc vcmfb cf1 cf1b cf2 cf2b init initb pd}

# Stop on the first error
# Magic would carry on after an error in a sourced script, so the drawing runs
# under catch and a failure leaves with a non-zero exit status.
set status [catch {
    # Start the top cell
    file mkdir $build
    cellname rename (UNNAMED) ota
    load ota
    snap internal
    box values 0 0 0 0

    foreach {name type w l nf count drain gate source} $devices {
        set device($name) [list $type $w $l $nf $drain $gate $source]
    }

    # Generate each device cell once
    proc device_cell {type w l nf} {
        global cells
        set key "$type $w $l $nf"
        if {![info exists cells($key)]} {
            set generator [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
            set cells($key) [magic::gencell_makecell $generator w $w l $l nf $nf m 1 \
                guard 1 conn_gates 1 gate_ring 0 viagate 0 viasrc 0 viadrn 100 \
                topc 1 botc 1 full_metal 1 doports 0]
            if {[cellname list property $cells($key) FIXED_BBOX] eq ""} {
                error "the generator drew no $key device"
            }
        }
        return $cells($key)
    }

    # Size each row
    set rowinfo {}
    set widest 0.0
    set index 0
    foreach row $rows {
        set height 0.0
        set width 0.0
        foreach item $row {
            lassign [split $item .] name part
            lassign $device($name) type w l nf
            set p [expr {$l + 0.38}]
            set hx [expr {$nf * $p / 2.0 + 0.51}]
            set hy [expr {$w / 2.0 + 0.59}]
            set width [expr {$width + 2 * $hx + $gap}]
            if {$hy > $height} {set height $hy}
        }
        lappend rowinfo [list $index $height $width]
        if {$width > $widest} {set widest $width}
        incr index
    }

    # List the nets of the channels above and below a row
    proc row_nets {row} {
        global device
        set top {}
        set bottom {}
        foreach item $row {
            lassign [split $item .] name part
            lassign $device($name) type w l nf drain gate source
            set rail [expr {$type eq "n" ? "vss" : "vdd"}]
            if {[lsearch $top $drain] < 0} {lappend top $drain}
            if {[lsearch $top $gate] < 0} {lappend top $gate}
            if {[lsearch $bottom $source] < 0} {lappend bottom $source}
            if {[lsearch $bottom $rail] < 0} {lappend bottom $rail}
        }
        return [list [lsort $top] [lsort $bottom]]
    }

    # Place the rows with their channel tracks
    puts "ota: placing [llength $rows] rows of devices"
    set tracks {}
    set placed {}
    set y 0.0
    set x0 0.0
    set index 0
    foreach row $rows {
        lassign [lindex $rowinfo $index] - height width
        lassign [row_nets $row] topnets bottomnets

        # Bottom channel, then the devices, then the top channel
        set ybottom [expr {$y + [llength $bottomnets] * $pitch + 0.6}]
        set k 0
        foreach net $bottomnets {
            dict set tracks "$index.b.$net" [round5 [expr {$ybottom - 0.9 - $k * $pitch}]]
            incr k
        }
        set ycentre [round5 [expr {$ybottom + $height + 0.5}]]
        set ytop [expr {$ycentre + $height + 0.5}]
        set k 0
        foreach net $topnets {
            dict set tracks "$index.t.$net" [round5 [expr {$ytop + 0.9 + $k * $pitch}]]
            incr k
        }

        # Centre the row on the widest one
        set x [round5 [expr {$x0 + ($widest - $width) / 2.0}]]
        foreach item $row {
            lassign [split $item .] name part
            lassign $device($name) type w l nf drain gate source
            set p [expr {$l + 0.38}]
            set hx [expr {$nf * $p / 2.0 + 0.51}]
            set hy [expr {$w / 2.0 + 0.59}]
            set xc [round5 [expr {$x + $hx}]]
            set cell [device_cell $type $w $l $nf]
            box values ${xc}um ${ycentre}um ${xc}um ${ycentre}um
            getcell $cell child 0 0
            lappend placed [list $index $item $type $w $l $nf $xc $ycentre $drain $gate $source]
            set x [expr {$x + 2 * $hx + $gap}]
        }
        set y [expr {$ytop + 0.9 + [llength $topnets] * $pitch + 1.5}]
        incr index
    }
    set ytopmost $y

    # Wire each device to its tracks
    # Drains and the gate leave upwards on M2 to the M3 tracks above the row, and
    # sources and the ring tap leave downwards to the tracks below.
    proc track {row side net} {
        global tracks
        return [dict get $tracks "$row.$side.$net"]
    }

    set reach [dict create]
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

    puts "ota: wiring [llength $placed] device instances"
    foreach entry $placed {
        lassign $entry row item type w l nf xc yc drain gate source
        set p [expr {$l + 0.38}]
        set hx [expr {$nf * $p / 2.0 + 0.51}]
        set hy [expr {$w / 2.0 + 0.59}]
        set rail [expr {$type eq "n" ? "vss" : "vdd"}]

        # Drains up on M2
        for {set k 0} {$k <= $nf} {incr k 2} {
            set xs [round5 [expr {$xc + ($k - $nf / 2.0) * $p}]]
            set yt [track $row t $drain]
            rect metal2 [expr {$xs - 0.1}] [expr {$yc + $w / 2.0 - 0.1}] [expr {$xs + 0.1}] $yt
            via via2 $xs $yt
            reach_track "$row.t.$drain" $xs
        }

        # Gate from the bar at one source strip
        set kg [expr {$nf / 2 - (($nf / 2) % 2 == 0 ? 1 : 0)}]
        if {$kg < 1} {set kg 1}
        set xg [round5 [expr {$xc + ($kg - $nf / 2.0) * $p}]]
        set yg [round5 [expr {$yc + $w / 2.0 + 0.22}]]
        rect metal1 [expr {$xg - 0.15}] [expr {$yg - 0.105}] [expr {$xg + 0.15}] [expr {$yg + 0.105}]
        via via1 $xg $yg 0.1
        set yt [track $row t $gate]
        rect metal2 [expr {$xg - 0.15}] [expr {$yg - 0.1}] [expr {$xg + 0.15}] [expr {$yg + 0.1}]
        rect metal2 [expr {$xg - 0.1}] $yg [expr {$xg + 0.1}] $yt
        via via2 $xg $yt
        reach_track "$row.t.$gate" $xg

        # Sources down on M2
        for {set k 1} {$k <= $nf} {incr k 2} {
            set xs [round5 [expr {$xc + ($k - $nf / 2.0) * $p}]]
            set ys [round5 [expr {$yc - $w / 2.0 + 0.24}]]
            via via1 $xs $ys 0.1
            rect metal2 [expr {$xs - 0.15}] [expr {$ys - 0.1}] [expr {$xs + 0.15}] [expr {$ys + 0.1}]
            set yb [track $row b $source]
            rect metal2 [expr {$xs - 0.1}] $yb [expr {$xs + 0.1}] $ys
            via via2 $xs $yb
            reach_track "$row.b.$source" $xs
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

    # Place the capacitors in a row above the devices
    puts "ota: placing the capacitors"
    set capnets {}
    foreach {name size top bottom} $capacitors {
        foreach net [list $top $bottom] {
            if {[lsearch $capnets $net] < 0} {lappend capnets $net}
        }
    }
    set capnets [lsort $capnets]
    set caprow [llength $rows]
    set ycap [expr {$ytopmost + [llength $capnets] * $pitch + 0.6}]
    set k 0
    foreach net $capnets {
        dict set tracks "$caprow.b.$net" [round5 [expr {$ycap - 0.9 - $k * $pitch}]]
        incr k
    }
    set capwidth 0.0
    foreach {name size top bottom} $capacitors {
        set capwidth [expr {$capwidth + $size + 1.2 + 3.0}]
    }
    set x [round5 [expr {$x0 + ($widest - $capwidth + 3.0) / 2.0}]]
    set stubs {}
    foreach {name size top bottom} $capacitors {
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size guard 0 doports 0]
        if {[cellname list property $cell FIXED_BBOX] eq ""} {
            error "the generator drew no $name capacitor"
        }
        set half [expr {$size / 2.0 + 0.6}]
        set xc [round5 [expr {$x + $half}]]
        set yc [round5 [expr {$ycap + 2.5 + $half}]]
        box values ${xc}um ${yc}um ${xc}um ${yc}um
        getcell $cell child 0 0

        # Bring the top plate down on TopMetal1 to a TopVia1 pad
        set ypad [round5 [expr {$yc - $half - 1.3}]]
        rect metal6 [expr {$xc - 0.9}] [expr {$ypad - 0.82}] [expr {$xc + 0.9}] $yc
        via via5 $xc $ypad 0.31
        via metal5 $xc $ypad 0.5
        via via4 $xc $ypad
        set yt [track $caprow b $top]
        rect metal4 [expr {$xc - 0.15}] $yt [expr {$xc + 0.15}] $ypad
        via via3 $xc $yt
        reach_track "$caprow.b.$top" $xc

        # Tab the bottom plate out on Metal5
        set xb [round5 [expr {$xc + $half - 0.6}]]
        rect metal5 [expr {$xb - 0.3}] [expr {$ypad - 0.3}] [expr {$xb + 0.3}] [expr {$yc - $half + 0.1}]
        via via4 $xb $ypad
        set yb [track $caprow b $bottom]
        rect metal4 [expr {$xb - 0.15}] $yb [expr {$xb + 0.15}] $ypad
        via via3 $xb $yb
        reach_track "$caprow.b.$bottom" $xb
        lappend stubs $xc $xb
        set x [expr {$x + 2 * $half + 3.0}]
    }
    set ymax [expr {$ycap + 2.5 + 2 * (4.5 + 0.6) + 1.0}]

    # Give every net that leaves a row, and every port, an M4 trunk
    # Each trunk runs over the devices near the middle of its terminals, which
    # keeps the tracks short, and keeps clear of the capacitor stubs.
    set rownets [dict create]
    dict for {key span} $reach {
        lassign [split $key .] row side net
        dict lappend rownets $net $key
    }
    set wanted {}
    dict for {net keys} $rownets {
        if {[llength $keys] > 1 || [lsearch $ports $net] >= 0} {
            set sum 0.0
            foreach key $keys {
                lassign [dict get $reach $key] xmin xmax
                set sum [expr {$sum + ($xmin + $xmax) / 2.0}]
            }
            lappend wanted [list $net [expr {$sum / [llength $keys]}]]
        }
    }
    set taken {}
    foreach x $stubs {
        lappend taken [expr {int(floor($x / $pitch))}] [expr {int(ceil($x / $pitch))}]
    }
    set trunkx [dict create]
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net x
        set slot [expr {round($x / $pitch)}]
        for {set step 0} {1} {incr step} {
            set try [expr {$step % 2 ? $slot + ($step + 1) / 2 : $slot - $step / 2}]
            if {[lsearch $taken $try] < 0} break
        }
        lappend taken $try
        dict set trunkx $net [round5 [expr {$try * $pitch}]]
    }
    set trunknets [lsort [dict keys $trunkx]]

    # Draw the tracks
    # A net that stays inside one row spans its own terminals only. A track is
    # at least 0.6 um long for the Metal3 area rule.
    dict for {key span} $reach {
        lassign [split $key .] row side net
        lassign $span xstart xend
        set yt [dict get $tracks $key]
        if {[dict exists $trunkx $net]} {
            set xt [dict get $trunkx $net]
            if {$xt < $xstart} {set xstart $xt}
            if {$xt > $xend} {set xend $xt}
        }
        if {$xend < $xstart + 0.3} {set xend [expr {$xstart + 0.3}]}
        rect metal3 [expr {$xstart - 0.15}] [expr {$yt - 0.15}] [expr {$xend + 0.15}] [expr {$yt + 0.15}]
    }

    # Draw the trunks and label them
    foreach net $trunknets {
        set xt [dict get $trunkx $net]
        set ylow 1e9
        set yhigh -1e9
        dict for {key span} $reach {
            lassign [split $key .] row side knet
            if {$knet ne $net} continue
            set yt [dict get $tracks $key]
            via via3 $xt $yt
            if {$yt < $ylow} {set ylow $yt}
            if {$yt > $yhigh} {set yhigh $yt}
        }
        rect metal4 [expr {$xt - 0.15}] [expr {$ylow - 0.15}] [expr {$xt + 0.15}] [expr {$yhigh + 1.0}]
        box values ${xt}um [expr {$yhigh + 0.7}]um ${xt}um [expr {$yhigh + 0.7}]um
        label $net c metal4
        if {[lsearch $ports $net] >= 0} {
            port make
        }
    }

    # Write the GDS
    select top cell
    puts "ota: [llength $trunknets] trunks, bounding box [box values]"
    puts "ota: writing $build/ota.gds"
    gds write $build/ota.gds
} message]
if {$status} {
    puts stderr "ota: $message"
    exit 1
}
quit -noprompt
