# ngspice runs for the model

namespace eval spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Run a deck at the corner and return its log
# The deck is the bench's own body behind the corner header and the cells, as
# signoff assembles a plain deck. ngspice runs from the project root, so the
# decks' includes of cells/residue.sp resolve. The caller names the progress
# lines.
proc spice::run {name source dir {caller params}} {
    variable root
    global env

    set file [open [file join $root $source] r]
    set lines [split [read $file] \n]
    close $file

    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set out [open $deck w]
    puts $out [lindex $lines 0]
    puts $out ".include $env(SIGNOFF_HEADER)"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    puts $out [join [lrange $lines 1 end] \n]
    close $out

    puts "$caller: running $source as $deck"
    set here [pwd]
    cd $root
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck ($message), see $log"
    }

    set file [open $log r]
    set text [read $file]
    close $file
    foreach pattern {{(?n)^Error} {(?n)aborted} {(?n)no figures}} {
        if {[regexp $pattern $text]} {
            error "$deck reported a failure, see $log"
        }
    }
    return $text
}

# Figures of a log, in order, as name and value pairs
proc spice::figures {text} {
    variable number
    set figures {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*(\[A-Za-z_\]\[A-Za-z0-9_.\]*)\\s*=\\s*($number)\\s*\$" $line -> name value]} {
            lappend figures [list $name $value]
        }
    }
    return $figures
}

# Split figures after the first one of a name
proc spice::split_at {figures name} {
    set index [lsearch -exact -index 0 $figures $name]
    if {$index < 0} {
        error "no figure $name to split at"
    }
    return [list [lrange $figures 0 $index] [lrange $figures [expr {$index + 1}] end]]
}

# Values of a figure, which must appear exactly count times
proc spice::values {figures name count} {
    set values {}
    foreach pair $figures {
        lassign $pair key value
        if {$key eq $name} {
            lappend values $value
        }
    }
    if {[llength $values] != $count} {
        error "expected $count of $name, found [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "$name is not a number: $value"
        }
    }
    return [expr {$count == 1 ? [lindex $values 0] : $values}]
}

# Integrated noise of the switches, of the rppd resistors and of every device
# ngspice prints each device's own terms and a device total. Only the terms
# add in power, so a name that another name extends with _ is left out. A term
# may be printed twice (PSP's flicker), and both count. The kit's rppd is one
# r3_cmc device, NR1, whose terms are named nr1_*.
proc spice::noise_shares {text} {
    variable number
    set terms [dict create]
    foreach line [split $text \n] {
        if {[regexp "^onoise_total_(.+) = ($number)\\s*\$" $line -> name value]} {
            dict lappend terms $name $value
        }
    }
    if {[dict size $terms] == 0} {
        error "no noise contributions in the log"
    }

    # Mark device totals
    set totals [dict create]
    foreach name [dict keys $terms] {
        set end [string length $name]
        while {[set end [string last _ $name [expr {$end - 1}]]] > 0} {
            set prefix [string range $name 0 [expr {$end - 1}]]
            if {[dict exists $terms $prefix]} {
                dict set totals $prefix 1
            }
        }
    }

    # Add the terms in power
    set shares [dict create switches 0.0 "rppd resistors" 0.0 "every device" 0.0]
    dict for {name values} $terms {
        if {[dict exists $totals $name]} {
            continue
        }
        foreach value $values {
            set power [expr {$value * $value}]
            dict set shares "every device" [expr {[dict get $shares "every device"] + $power}]
            if {[string match *.xsw.* $name]} {
                dict set shares switches [expr {[dict get $shares switches] + $power}]
            }
            if {[string match *.nr1_* $name]} {
                dict set shares "rppd resistors" [expr {[dict get $shares "rppd resistors"] + $power}]
            }
        }
    }
    dict for {group power} $shares {
        dict set shares $group [expr {sqrt($power)}]
    }
    return $shares
}
