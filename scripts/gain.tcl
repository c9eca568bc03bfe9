# Residue stage gain

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model spice.tcl]

namespace eval gain {
    variable keys {cycle d input xr va xa x2a vr vh xh x2h o2 x2 o2_early}
    variable count 7
    variable small_v 0.15
}

# Readings of the stage deck, one dict a cycle
proc gain::cycles {text} {
    variable keys
    variable count
    if {[regexp {(?n)no figures} $text]} {
        error "the stage deck found no figures"
    }
    set cycles {}
    foreach line [split $text \n] {
        if {![string match "cycle *" [string trim $line]]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * [llength $keys]} {
            error "cannot read '$line'"
        }
        set reading [dict create]
        foreach {key value} $words expected $keys {
            if {$key ne $expected || ![string is double -strict $value] || $value != $value} {
                error "cannot read '$line'"
            }
            dict set reading $key $value
        }
        if {[dict get $reading cycle] != [llength $cycles] + 1} {
            error "cycle [dict get $reading cycle] is out of order"
        }
        lappend cycles $reading
    }
    if {[llength $cycles] != $count} {
        error "expected $count cycles, found [llength $cycles]"
    }
    return $cycles
}

# Feedback capacitances of the stage from the capacitance deck
# Each value is the mean of the p and n sides, in pF.
proc gain::capacitances {text} {
    set figures [spice::figures $text]
    set caps [dict create]
    foreach name {c1 c2 c3 c4 sum1 sum2} {
        set p [spice::values $figures ${name}p_pf 1]
        set n [spice::values $figures ${name}n_pf 1]
        if {!($p > 0.0 && $n > 0.0)} {
            error "capacitance $name is not positive: $p and $n pF"
        }
        dict set caps $name [expr {($p + $n) / 2.0}]
    }
    return $caps
}

# Case of a cycle from its DAC level and residue size
proc gain::case_name {d residue} {
    variable small_v
    set size [expr {abs($residue) < $small_v ? "small" : "large"}]
    set level [dict get {-1 dminus 0 dzero 1 dplus} [expr {int($d)}]]
    return ${size}_$level
}

# Ratio of an output to its summing-node error, in dB
proc gain::loop_db {output error name} {
    if {$error == 0.0} {
        error "the summing node of $name did not move"
    }
    return [expr {20.0 * log10(abs($output / $error))}]
}

# Signed errors of every case, and the terms that make them up
# Cycle 1 has a zero input and sets each output's offset and each summing
# node's level. Every other cycle's errors are taken against the ideal residue
# 2 x - d Vr of its own input, in percent. The finite-gain term is the share
# of each OTA's summing-node error in its output, which is 1/(beta A) with the
# OTA's gain at that output and the feedback factor of that phase. The
# autozero term is the share of the reset levels that the capacitors stored,
# taken against those of cycle 1.
proc gain::figures {cycles caps} {
    variable count
    dict with caps {}
    set zero [lindex $cycles 0]
    if {[dict get $zero d] != 0} {
        error "cycle 1 must run with d = 0"
    }
    set input [dict get $zero input]
    if {abs($input) > 0.001} {
        error "cycle 1 must take a zero input, not [expr {$input * 1e3}] mV"
    }
    foreach output {va vh o2} {
        set offset($output) [expr {[dict get $zero $output] - 2.0 * $input}]
    }
    foreach node {xr xa xh x2 x2a x2h} {
        set rest($node) [dict get $zero $node]
    }

    # Take the errors of each case
    set figures {}
    set seen [dict create]
    foreach reading [lrange $cycles 1 end] {
        dict with reading {}
        if {$d ni {-1 0 1 -1.0 0.0 1.0}} {
            error "cycle $cycle has d = $d"
        }
        set residue [expr {2.0 * $input - $d * $vr}]
        if {abs($residue) < 0.02 || abs($residue) > abs($vr)} {
            error "cycle $cycle has a residue of [expr {$residue * 1e3}] mV, outside 20 mV to Vr"
        }
        set case [case_name $d $residue]
        if {[dict exists $seen $case]} {
            error "cycles [dict get $seen $case] and $cycle are both case $case"
        }
        dict set seen $case $cycle

        set scale [expr {100.0 / $residue}]
        set err_a [expr {($va - $offset(va) - $residue) * $scale}]
        set err_h [expr {($vh - $offset(vh) - $residue) * $scale}]
        set err_avg [expr {($o2 - $offset(o2) - $residue) * $scale}]
        set fg_a [expr {($xa - $rest(xa)) * $sum1 / $c1 * $scale}]
        set fg_h [expr {($xh - $rest(xh)) * $sum1 / $c2 * $scale}]
        set fg_2 [expr {($x2 - $rest(x2)) * $sum2 / ($c3 + $c4) * $scale}]
        set fg_avg [expr {($c3 * $fg_a + $c4 * $fg_h) / ($c3 + $c4) + $fg_2}]
        set az_a [expr {-($xr - $rest(xr)) * $sum1 / $c1 * $scale}]
        set az_h [expr {-($xr - $rest(xr)) * $sum1 / $c2 * $scale}]
        set az_2 [expr {-($c3 * ($x2a - $rest(x2a)) + ($sum2 - $c3) * ($x2h - $rest(x2h)))
                         / ($c3 + $c4) * $scale}]
        set az_avg [expr {($c3 * $az_a + $c4 * $az_h) / ($c3 + $c4) + $az_2}]

        dict set figures residue_${case}_mv [expr {$residue * 1e3}]
        dict set figures err_a_${case}_pct $err_a
        dict set figures fg_a_${case}_pct $fg_a
        dict set figures err_h_${case}_pct $err_h
        dict set figures fg_h_${case}_pct $fg_h
        dict set figures err_avg_${case}_pct $err_avg
        dict set figures fg_avg_${case}_pct $fg_avg
        dict set figures az_avg_${case}_pct $az_avg
        dict set figures other_avg_${case}_pct [expr {$err_avg - $fg_avg - $az_avg}]
        dict set figures settle_${case}_pct [expr {($o2 - $o2_early) * $scale}]
        dict set figures a1_${case}_db [loop_db [expr {$va - $offset(va)}] [expr {$xa - $rest(xa)}] "OTA1 in cycle $cycle"]
        dict set figures a2_${case}_db [loop_db [expr {$o2 - $offset(o2)}] [expr {$x2 - $rest(x2)}] "OTA2 in cycle $cycle"]
    }
    foreach size {small large} {
        foreach level {dminus dzero dplus} {
            if {![dict exists $seen ${size}_$level]} {
                error "no cycle gives case ${size}_$level"
            }
        }
    }

    # Take the size means for the model and the worst case
    foreach size {small large} {
        set residue 0.0
        set err 0.0
        foreach level {dminus dzero dplus} {
            set residue [expr {$residue + abs([dict get $figures residue_${size}_${level}_mv]) / 3.0}]
            set err [expr {$err + [dict get $figures err_avg_${size}_${level}_pct] / 3.0}]
        }
        dict set figures residue_${size}_mv $residue
        dict set figures err_avg_${size}_pct $err
    }
    set worst ""
    foreach case [dict keys $seen] {
        set value [expr {abs([dict get $figures err_avg_${case}_pct])}]
        if {$worst eq "" || $value > $worst_value} {
            set worst $case
            set worst_value $value
        }
    }
    dict set figures worst_case $worst
    dict set figures err_pct $worst_value
    dict set figures err_a_pct [expr {abs([dict get $figures err_a_large_dzero_pct])}]
    dict set figures offset_mv [expr {$offset(o2) / 2.0 * 1e3}]
    return $figures
}

# Run the stage at the corner and print its figures
proc gain::main {argv} {
    global env root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set deck tb/gain.sp
    if {[llength $argv] == 1} {
        set deck [lindex $argv 0]
    } elseif {[llength $argv] != 0} {
        error "usage: tclsh scripts/gain.tcl ?DECK?"
    }
    if {![file readable [file join $root $deck]]} {
        error "cannot read $deck"
    }

    # Run the capacitance deck and the stage
    set dir $env(SIGNOFF_DIR)
    set caps [capacitances [spice::run caps model/caps.sp $dir gain]]
    set cycles [cycles [spice::run stage $deck $dir gain]]
    set figures [figures $cycles $caps]

    # Print every figure, the summary last
    puts "gain: worst average error in case [dict get $figures worst_case]"
    dict for {name value} $figures {
        if {$name ni {worst_case err_pct err_a_pct offset_mv}} {
            puts [format "%s = %.5g" $name $value]
        }
    }
    foreach name {err_pct err_a_pct offset_mv} {
        puts [format "%s = %.5g" $name [dict get $figures $name]]
    }
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gain::main $argv} message]} {
        puts stderr "gain: $message"
        exit 1
    }
}
