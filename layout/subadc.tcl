# Sub-ADC layout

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
# A resistor (type r) has its upper end as drain and its lower end as source.
# Each comparator's nets carry the prefix h or l.
set devices {
    xpdb_n   n 0.5 0.13 1 1 pdb pd vss
    xpdb_p   p 1   0.13 1 1 pdb pd vdd
    xclkb_na n 1   0.13 1 1 clkb strobe clkm
    xclkb_nb n 1   0.13 1 1 clkm pdb vss
    xclkb_pa p 1   0.13 1 1 clkb strobe vdd
    xclkb_pb p 1   0.13 1 1 clkb pdb vdd
    xclk_n   n 2   0.13 1 1 clk clkb vss
    xclk_p   p 4   0.13 1 1 clk clkb vdd
    xmux_vpn n 4   0.13 1 1 vinp ptrk sp
    xmux_vpp p 4   0.13 1 1 vinp ptrkb sp
    xmux_vnn n 4   0.13 1 1 vinn ptrk sn
    xmux_vnp p 4   0.13 1 1 vinn ptrkb sn
    xmux_opn n 4   0.13 1 1 o1p ph sp
    xmux_opp p 4   0.13 1 1 o1p phb sp
    xmux_onn n 4   0.13 1 1 o1n ph sn
    xmux_onp p 4   0.13 1 1 o1n phb sn
    xlad_top p 4   0.13 2 1 vrefp pd l0
    xlad_bot n 3.2 0.13 1 1 l8 pdb vrefn
    xlad_1   r 1   95   - 1 l0 - l1
    xlad_2   r 1   95   - 1 l2 - l1
    xlad_3   r 1   95   - 1 th - l2
    xlad_4   r 1   95   - 1 th - l4
    xlad_5   r 1   95   - 1 tl - l4
    xlad_6   r 1   95   - 1 tl - l6
    xlad_7   r 1   95   - 1 l6 - l7
    xlad_8   r 1   95   - 1 l8 - l7
    xdl      r 1   95   - 2 vss - vss
    xdd      r 0.5 95   - 2 vss - vss
}
foreach side {h l} {
    if {$side eq "h"} {
        lassign {th tl} rp rn
    } else {
        lassign {tl th} rp rn
    }
    lappend devices \
        x${side}load_n r 0.5 95   - 1 ${side}yn - vdd \
        x${side}load_p r 0.5 95   - 1 ${side}yp - vdd \
        x${side}sig_p  n 2   1    1 2 ${side}yn sp ${side}cs \
        x${side}sig_n  n 2   1    1 2 ${side}yp sn ${side}cs \
        x${side}ref_n  n 2   1    1 2 ${side}yn $rn ${side}cr \
        x${side}ref_p  n 2   1    1 2 ${side}yp $rp ${side}cr \
        x${side}tail_s n 4   2    1 2 ${side}cs vb ${side}ts \
        x${side}tail_r n 4   2    1 2 ${side}cr vb ${side}ts \
        x${side}off    n 4   0.13 1 1 ${side}ts pdb vss \
        x${side}tail   n 2   0.13 1 1 ${side}ns clk vss \
        x${side}in_p   n 1   0.2  1 2 ${side}da ${side}yp ${side}ns \
        x${side}in_n   n 1   0.2  1 2 ${side}db ${side}yn ${side}ns \
        x${side}lat_na n 0.5 0.13 1 2 ${side}la ${side}lb ${side}da \
        x${side}lat_nb n 0.5 0.13 1 2 ${side}lb ${side}la ${side}db \
        x${side}lat_pa p 0.5 0.13 1 2 ${side}la ${side}lb vdd \
        x${side}lat_pb p 0.5 0.13 1 2 ${side}lb ${side}la vdd \
        x${side}rst_la p 1   0.13 1 1 ${side}la clk vdd \
        x${side}rst_lb p 1   0.13 1 1 ${side}lb clk vdd \
        x${side}rst_da p 0.5 0.13 1 1 ${side}da clk vdd \
        x${side}rst_db p 0.5 0.13 1 1 ${side}db clk vdd \
        x${side}set_n  n 0.5 0.13 1 1 ${side}set ${side}la vss \
        x${side}set_p  p 1   0.13 1 1 ${side}set ${side}la vdd \
        x${side}rst_n  n 0.5 0.13 1 1 ${side}reset ${side}lb vss \
        x${side}rst_p  p 1   0.13 1 1 ${side}reset ${side}lb vdd \
        x${side}q_pa   p 2   0.13 1 1 ${side}qm ${side}reset vdd \
        x${side}q_pb   p 2   0.13 1 1 ${side}q ${side}qb ${side}qm \
        x${side}q_na   n 0.5 0.13 1 1 ${side}q ${side}reset vss \
        x${side}q_nb   n 0.5 0.13 1 1 ${side}q ${side}qb vss \
        x${side}qb_pa  p 2   0.13 1 1 ${side}qbm ${side}set vdd \
        x${side}qb_pb  p 2   0.13 1 1 ${side}qb ${side}q ${side}qbm \
        x${side}qb_na  n 0.5 0.13 1 1 ${side}qb ${side}set vss \
        x${side}qb_nb  n 0.5 0.13 1 1 ${side}qb ${side}q vss \
        x${side}out_n  n 1   0.13 1 1 d${side} ${side}qb vss \
        x${side}out_p  p 2   0.13 1 1 d${side} ${side}qb vdd \
        x${side}dum_n  n 1   0.13 1 1 ${side}qd ${side}q vss \
        x${side}dum_p  p 2   0.13 1 1 ${side}qd ${side}q vdd
}

# Rows from the bottom up
# The resistors stand at the bottom with the preamplifier outputs and the ladder
# taps at their upper ends, and the input mux sits right over the preamplifiers,
# so those nets stay short and run clear of the latch and clock lines above.
# The ladder units stand in one row between dummies, and the preamplifier loads
# beside them between dummies of their own width. Each preamplifier's four
# inputs are split in two and placed A B C D D C B A, so every pair shares one
# centroid. Latch pairs are interdigitated A B B A, with
# the reset devices of their nodes at both ends, so the latch nodes stay within
# two rows. The ladder switches sit next to the ladder, and rows may hold NMOS
# and PMOS alike, since every device has its own ring.
set rows {
    {xdd.0 xhload_n.0 xhload_p.0 xdl.0 xlad_1.0 xlad_2.0 xlad_3.0 xlad_4.0
     xlad_5.0 xlad_6.0 xlad_7.0 xlad_8.0 xdl.1 xlload_p.0 xlload_n.0 xdd.1}
    {xlad_top.0 xhtail_s.0 xhtail_r.0 xhtail_r.1 xhtail_s.1 xhoff.0 xloff.0
     xltail_s.0 xltail_r.0 xltail_r.1 xltail_s.1 xlad_bot.0}
    {xhsig_p.0 xhref_n.0 xhsig_n.0 xhref_p.0 xhref_p.1 xhsig_n.1 xhref_n.1 xhsig_p.1}
    {xlsig_p.0 xlref_n.0 xlsig_n.0 xlref_p.0 xlref_p.1 xlsig_n.1 xlref_n.1 xlsig_p.1}
    {xmux_vpn.0 xmux_opn.0 xmux_onn.0 xmux_vnn.0}
    {xmux_vpp.0 xmux_opp.0 xmux_onp.0 xmux_vnp.0}
    {xhin_p.0 xhin_n.0 xhin_n.1 xhin_p.1 xhtail.0 xltail.0 xlin_p.0 xlin_n.0 xlin_n.1 xlin_p.1}
    {xhrst_da.0 xhlat_na.0 xhlat_nb.0 xhlat_nb.1 xhlat_na.1 xhrst_db.0
     xlrst_da.0 xllat_na.0 xllat_nb.0 xllat_nb.1 xllat_na.1 xlrst_db.0}
    {xhrst_la.0 xhlat_pa.0 xhlat_pb.0 xhlat_pb.1 xhlat_pa.1 xhrst_lb.0
     xlrst_la.0 xllat_pa.0 xllat_pb.0 xllat_pb.1 xllat_pa.1 xlrst_lb.0}
    {xhset_n.0 xhrst_n.0 xhq_na.0 xhq_nb.0 xhqb_na.0 xhqb_nb.0 xhout_n.0 xhdum_n.0
     xpdb_n.0 xclkb_na.0 xclkb_nb.0 xclk_n.0
     xldum_n.0 xlout_n.0 xlqb_nb.0 xlqb_na.0 xlq_nb.0 xlq_na.0 xlrst_n.0 xlset_n.0}
    {xhset_p.0 xhrst_p.0 xhq_pa.0 xhq_pb.0 xhqb_pa.0 xhqb_pb.0 xhout_p.0 xhdum_p.0
     xpdb_p.0 xclkb_pa.0 xclkb_pb.0 xclk_p.0
     xldum_p.0 xlout_p.0 xlqb_pb.0 xlqb_pa.0 xlq_pb.0 xlq_pa.0 xlrst_p.0 xlset_p.0}
}

# Tap capacitors: name width top-plate bottom-plate
# They sit under the ladder, the th one on the side of its tap.
set capacitors {
    xdec_th 16 th vss
    xdec_tl 16 tl vss
}

set ports {vdd vss vinp vinn o1p o1n ptrk ptrkb ph phb vrefp vrefn vcm strobe pd vb dh dl}

source [file join [file dirname [info script]] extblock.tcl]

# Stop on the first error
# Magic would carry on after an error in a sourced script, so the drawing runs
# under catch and a failure leaves with a non-zero exit status.
set status [catch {
    # Start the top cell
    file mkdir $build
    cellname rename (UNNAMED) subadc
    load subadc
    snap internal
    box values 0 0 0 0

    set tracks {}
    foreach {name type w l nf count drain gate source} $devices {
        set device($name) [list $type $w $l $nf $drain $gate $source]
    }

    # Give the half size of each kind of cell
    # A resistor's ring runs 0.56 um beside its body and 0.99 um beyond its ends.
    proc half_size {type w l nf} {
        if {$type eq "r"} {
            return [list [expr {$w / 2.0 + 0.56}] [expr {$l / 2.0 + 0.99}]]
        }
        set p [expr {$l + 0.38}]
        return [list [expr {$nf * $p / 2.0 + 0.51}] [expr {$w / 2.0 + 0.59}]]
    }

    # Keep an n-well ring clear of a substrate ring beside it
    proc well_gap {last type} {
        if {$last ne "" && $last ne $type && "r" ni [list $last $type]} {
            return 0.8
        }
        return 0.0
    }

    # Generate each device cell once
    proc device_cell {type w l nf} {
        global cells
        set key "$type $w $l $nf"
        if {![info exists cells($key)]} {
            if {$type eq "r"} {
                set cells($key) [magic::gencell_makecell sg13g2::rppd w $w l $l m 1 nx 1 \
                    bar 0 guard 1 doports 0]
            } else {
                set generator [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
                set cells($key) [magic::gencell_makecell $generator w $w l $l nf $nf m 1 \
                    guard 1 conn_gates 1 gate_ring 0 viagate 0 viasrc 0 viadrn 100 \
                    topc 1 botc 1 full_metal 1 doports 0]
            }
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
        set last ""
        foreach item $row {
            lassign [split $item .] name part
            lassign $device($name) type w l nf
            lassign [half_size $type $w $l $nf] hx hy
            set width [expr {$width + 2 * $hx + $gap + [well_gap $last $type]}]
            set last $type
            if {$hy > $height} {set height $hy}
        }
        lappend rowinfo [list $index $height $width]
        if {$width > $widest} {set widest $width}
        incr index
    }

    # Exchange two nets in a track list
    proc swap_pair {nets first second} {
        set a [lsearch $nets $first]
        set b [lsearch $nets $second]
        if {$a < 0 || $b < 0} {
            return $nets
        }
        return [lreplace [lreplace $nets $a $a $second] $b $b $first]
    }

    # List the nets of the channels above and below a row
    # The clock takes the track nearest the devices, with two empty tracks
    # between it and the latch nodes, because a fF of coupling to one side of a
    # latch moved its threshold by several mV.
    proc row_nets {row} {
        global device
        set top {}
        set bottom {}
        foreach item $row {
            lassign [split $item .] name part
            lassign $device($name) type w l nf drain gate source
            set rail [expr {$type eq "p" ? "vdd" : "vss"}]
            set upper [expr {$type eq "r" ? [list $drain] : [list $drain $gate]}]
            foreach net $upper {
                if {[lsearch $top $net] < 0} {lappend top $net}
            }
            if {[lsearch $bottom $source] < 0} {lappend bottom $source}
            if {[lsearch $bottom $rail] < 0} {lappend bottom $rail}
        }
        set top [lsort $top]

        # Swap the output and drain pairs in the input rows
        # In sorted order the extraction gave yhn 0.35 fF more coupling to db
        # than yhp to da, and the swap balances it.
        if {[lsearch $row xhsig_p.0] >= 0 || [lsearch $row xlsig_p.0] >= 0} {
            set top [swap_pair [swap_pair $top hyn hyp] lyn lyp]
        }
        if {[lsearch $row xhin_p.0] >= 0} {
            set top [swap_pair [swap_pair $top hda hdb] lda ldb]
        }

        # Give the clock the track nearest the devices
        set index [lsearch $top clk]
        if {$index >= 0} {
            set top [linsert [lreplace $top $index $index] 0 clk "" ""]
        }
        return [list $top [lsort $bottom]]
    }

    # Find a channel track and widen the reach of a net on it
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

    # Place the capacitors in a row under the devices
    puts "subadc: placing the capacitors"
    set capnets {}
    foreach {name size top bottom} $capacitors {
        foreach net [list $top $bottom] {
            if {[lsearch $capnets $net] < 0} {lappend capnets $net}
        }
    }
    set capnets [lsort $capnets]
    set caprow -1
    set capwidth 0.0
    set capheight 0.0
    foreach {name size top bottom} $capacitors {
        set capwidth [expr {$capwidth + $size + 1.2 + 3.0}]
        set capheight [expr {max($capheight, $size + 1.2)}]
    }
    set ypad [round5 [expr {$capheight + 1.3}]]
    set k 0
    foreach net $capnets {
        dict set tracks "$caprow.t.$net" [round5 [expr {$ypad + 1.5 + $k * $pitch}]]
        incr k
    }
    set x [round5 [expr {($widest - $capwidth + 3.0) / 2.0}]]
    set stubs {}
    foreach {name size top bottom} $capacitors {
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size guard 0 doports 0]
        if {[cellname list property $cell FIXED_BBOX] eq ""} {
            error "the generator drew no $name capacitor"
        }
        set half [expr {$size / 2.0 + 0.6}]
        set xc [round5 [expr {$x + $half}]]
        set yc [round5 $half]
        box values ${xc}um ${yc}um ${xc}um ${yc}um
        getcell $cell child 0 0

        # Bring the top plate up on TopMetal1 to a TopVia1 pad
        rect metal6 [expr {$xc - 0.9}] $yc [expr {$xc + 0.9}] [expr {$ypad + 0.82}]
        via via5 $xc $ypad 0.31
        via metal5 $xc $ypad 0.5
        via via4 $xc $ypad
        set yt [track $caprow t $top]
        rect metal4 [expr {$xc - 0.15}] $ypad [expr {$xc + 0.15}] $yt
        via via3 $xc $yt
        reach_track "$caprow.t.$top" $xc

        # Tab the bottom plate out on Metal5
        set xb [round5 [expr {$xc + $half - 0.6}]]
        rect metal5 [expr {$xb - 0.3}] [expr {$yc + $half - 0.1}] [expr {$xb + 0.3}] [expr {$ypad + 0.3}]
        via via4 $xb $ypad
        set yb [track $caprow t $bottom]
        rect metal4 [expr {$xb - 0.15}] $ypad [expr {$xb + 0.15}] $yb
        via via3 $xb $yb
        reach_track "$caprow.t.$bottom" $xb
        lappend stubs $xc $xb
        set x [expr {$x + 2 * $half + 3.0}]
    }
    set ycaps [expr {$ypad + 1.5 + [llength $capnets] * $pitch + 1.5}]

    # Place the rows with their channel tracks
    puts "subadc: placing [llength $rows] rows of devices"
    set placed {}
    set y $ycaps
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
            if {$net ne ""} {
                dict set tracks "$index.t.$net" [round5 [expr {$ytop + 0.9 + $k * $pitch}]]
            }
            incr k
        }

        # Centre the row on the widest one
        set x [round5 [expr {$x0 + ($widest - $width) / 2.0}]]
        set last ""
        foreach item $row {
            lassign [split $item .] name part
            lassign $device($name) type w l nf drain gate source
            lassign [half_size $type $w $l $nf] hx hy
            set x [expr {$x + [well_gap $last $type]}]
            set last $type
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
    puts "subadc: wiring [llength $placed] device instances"
    foreach entry $placed {
        lassign $entry row item type w l nf xc yc drain gate source
        lassign [half_size $type $w $l $nf] hx hy
        set rail [expr {$type eq "p" ? "vdd" : "vss"}]

        if {$type eq "r"} {
            # Take each end from the generator's Metal2 pad
            foreach {side net sign} [list t $drain 1 b $source -1] {
                set ye [round5 [expr {$yc + $sign * ($l / 2.0 + 0.24)}]]
                set yt [track $row $side $net]
                rect metal2 [expr {$xc - 0.1}] [expr {min($ye, $yt)}] [expr {$xc + 0.1}] [expr {max($ye, $yt)}]
                via via2 $xc $yt
                reach_track "$row.$side.$net" $xc
            }
        } else {
            set p [expr {$l + 0.38}]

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

            # Widen a one-finger bottom gate bar to the Metal1 area rule
            if {$nf * $p < 0.6} {
                set yb [round5 [expr {$yc - $w / 2.0 - 0.22}]]
                rect metal1 [expr {$xc - 0.305}] [expr {$yb - 0.08}] [expr {$xc + 0.305}] [expr {$yb + 0.08}]
            }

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

    # Give every net that leaves a row, and every port, an M4 trunk
    # Each trunk runs over the devices near the middle of its terminals, which
    # keeps the tracks short. Trunks stand two track pitches apart to keep their
    # coupling low, and two trunks share a slot only where their spans leave a
    # gap, and never where a capacitor stub runs.
    set rownets [dict create]
    dict for {key span} $reach {
        lassign [split $key .] row side net
        dict lappend rownets $net $key
    }
    set wanted {}
    dict for {net keys} $rownets {
        if {[llength $keys] > 1 || [lsearch $ports $net] >= 0} {
            set sum 0.0
            set ylow 1e9
            set yhigh -1e9
            foreach key $keys {
                lassign [dict get $reach $key] xmin xmax
                set sum [expr {$sum + ($xmin + $xmax) / 2.0}]
                set yt [dict get $tracks $key]
                set ylow [expr {min($ylow, $yt)}]
                set yhigh [expr {max($yhigh, $yt)}]
            }
            lappend wanted [list $net [expr {$sum / [llength $keys]}] $ylow $yhigh]
        }
    }
    set spacing [expr {2 * $pitch}]
    set taken [dict create]
    foreach x $stubs {
        foreach slot [list [expr {int(floor($x / $spacing))}] [expr {int(ceil($x / $spacing))}]] {
            dict lappend taken $slot [list -1e9 $ycaps]
        }
    }
    set trunkx [dict create]
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net x ylow yhigh
        set low [expr {$ylow - 1.5}]
        set high [expr {$yhigh + 2.5}]
        set slot [expr {round($x / $spacing)}]
        for {set step 0} {1} {incr step} {
            set try [expr {$step % 2 ? $slot + ($step + 1) / 2 : $slot - $step / 2}]
            set free 1
            if {[dict exists $taken $try]} {
                foreach span [dict get $taken $try] {
                    lassign $span a b
                    if {$low < $b && $high > $a} {
                        set free 0
                        break
                    }
                }
            }
            if {$free} break
        }
        dict lappend taken $try [list $low $high]
        dict set trunkx $net [round5 [expr {$try * $spacing}]]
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

    # Label the ports that nothing inside uses
    # vcm has no device, so it gets a bare Metal4 pin at the lower left.
    set spare 0
    foreach net $ports {
        if {[dict exists $trunkx $net]} continue
        set xt [round5 [expr {$x0 + $spare * $pitch}]]
        rect metal4 [expr {$xt - 0.15}] -2.0 [expr {$xt + 0.15}] -1.0
        box values ${xt}um -1.5um ${xt}um -1.5um
        label $net c metal4
        port make
        incr spare
    }

    # Write the GDS
    select top cell
    puts "subadc: [llength $trunknets] trunks, bounding box [box values]"
    puts "subadc: writing $build/subadc.gds"
    gds write $build/subadc.gds
    add_extblock $build/subadc.gds rppd_
} message]
if {$status} {
    puts stderr "subadc: $message"
    exit 1
}
quit -noprompt
