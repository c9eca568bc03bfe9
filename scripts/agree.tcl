#!/usr/bin/env tclsh
# Model against transistor codes

proc fail {message} {
    puts stderr "agree: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] codefile.tcl]

if {[llength $argv] != 2} {
    fail "usage: agree.tcl TRANSISTOR_CODES MODEL_CODES"
}
lassign $argv transistor_path model_path
set transistor {}
foreach pair [read_codes $transistor_path] {
    lappend transistor [lindex $pair 1]
}
set model {}
foreach pair [read_codes $model_path] {
    lappend model [lindex $pair 1]
}
if {[llength $model] == 0} {
    fail "$model_path holds no code"
}
if {[llength $transistor] < [llength $model]} {
    fail "$transistor_path holds [llength $transistor] codes for [llength $model] model codes"
}

# Compare code by code, in the order of the levels
set worst -1
set index 0
foreach code $model {
    set other [lindex $transistor $index]
    incr index
    set difference [expr {abs($code - $other)}]
    puts [format "agree %d: transistors %d, model %d, difference %d" $index $other $code $difference]
    if {$difference > $worst} {
        set worst $difference
    }
}
puts "agree_lsb = $worst"
