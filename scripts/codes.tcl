#!/usr/bin/env tclsh
# Code errors of a conversion run

package require cmdline

set lsb [expr {0.8 / 1024.0}]

proc fail {message} {
    puts stderr "codes: $message"
    exit 1
}

proc ideal_code {level_v} {
    global lsb
    return [expr {$level_v / $lsb + 511.5}]
}

source [file join [file dirname [file normalize [info script]]] codefile.tcl]

set options {
    {release.arg "" "time of the power-down release in ns, to print t_us"}
}
set usage "?-release NS? CODEFILE LEVEL_MV ..."
if {[catch {array set params [::cmdline::getoptions argv $options $usage]} message]} {
    fail $message
}
if {[llength $argv] < 2} {
    fail "usage: codes.tcl $usage"
}
set levels [lassign $argv path]
set codes [read_codes $path]
if {[llength $codes] < [llength $levels]} {
    fail "$path holds [llength $codes] codes for [llength $levels] levels"
}

# Compare each code with its level in turn
set worst -1.0
set index 0
foreach level_mv $levels {
    if {![string is double -strict $level_mv]} {
        fail "level '$level_mv' is not a number"
    }
    lassign [lindex $codes $index] time code
    set ideal [ideal_code [expr {$level_mv / 1000.0}]]
    set error [expr {abs($code - $ideal)}]
    incr index
    puts [format "level %d: %+.1f mV, code %d, ideal %.2f, error %.2f LSB" \
        $index $level_mv $code $ideal $error]
    if {$error > $worst} {
        set worst $error
    }
}
puts [format "err_lsb = %.3f" $worst]

# Report the time to the first code
if {$params(release) ne ""} {
    if {![string is double -strict $params(release)]} {
        fail "release time '$params(release)' is not a number"
    }
    set first [lindex $codes 0 0]
    if {$first <= $params(release)} {
        fail "the first code at $first ns comes before the release"
    }
    puts [format "t_us = %.4f" [expr {($first - $params(release)) / 1000.0}]]
}
