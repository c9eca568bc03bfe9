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

# Read one line per code: time in ns and the code
proc read_codes {path} {
    if {![file readable $path]} {
        fail "no code file $path"
    }
    set handle [open $path r]
    set codes {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        if {[scan $line "%f %d %s" time code extra] != 2} {
            close $handle
            fail "$path:$number: cannot read '$line'"
        }
        if {$code < 0 || $code > 1023} {
            close $handle
            fail "$path:$number: code $code is outside 0 to 1023"
        }
        lappend codes [list $time $code]
    }
    close $handle
    return $codes
}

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
