# Phase generator layout

set build build/layout
source layout/rows.tcl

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
