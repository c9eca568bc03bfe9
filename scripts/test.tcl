#!/usr/bin/env tclsh
# Build, test and sign off Leabit

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0

proc step {title} {
    puts "\n=== $title"
    flush stdout
}

# Run a command with its output shown, and return its exit code
proc run {args} {
    set status [catch {exec {*}$args >@ stdout 2>@ stderr} message options]
    if {$status == 0} {
        return 0
    }
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        return [lindex [dict get $options -errorcode] 2]
    }
    puts stderr $message
    return 1
}

# Build from source
step "build"
if {[run make rtl] != 0} {
    puts "build failed"
    incr failed
}

# Draw the core
step "layout"
if {[run make layout extract] != 0} {
    puts "layout failed"
    incr failed
}

# Own tests of the project's measurements
step "project tests"
set log [file join build tests.log]
file mkdir build
catch {exec tclsh tests/all.tcl |& tee $log >@ stdout}
set handle [open $log r]
set text [read $handle]
close $handle
if {[regexp -line {^tests: (\d+) passed, (\d+) failed$} $text -> unit_passed unit_failed]} {
    incr passed $unit_passed
    incr failed $unit_failed
} else {
    puts "project tests printed no totals"
    incr failed
}

# Sign off every configuration
foreach config [lsort [glob -directory signoff *.toml]] {
    if {[string match *.limits.toml $config]} continue
    set name [file rootname [file tail $config]]
    step "signoff run $config"
    set log [file join build signoff-$name.log]
    catch {exec signoff run $config |& tee $log >@ stdout}
    set handle [open $log r]
    set lines [split [string trimright [read $handle]] "\n"]
    close $handle
    set verdict [lindex $lines end]
    if {[regexp {^SIGNOFF (PASS|OPEN)} $verdict]} {
        incr passed
    } else {
        puts "$config: $verdict"
        incr failed
    }
}

# What is not met yet
step "signoff/pending"
set handle [open signoff/pending r]
puts -nonewline [read $handle]
close $handle

puts "\n$passed passed, $failed failed"
exit [expr {$failed > 0}]
