# Bias layout

set build build/layout
source layout/rows.tcl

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
