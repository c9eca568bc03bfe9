#!/usr/bin/env tclsh
# Model against transistor codes

proc fail {message} {
    puts stderr "agree: $message"
    exit 1
}

# Read the codes of a file, one a line, the code in the last field
# A transistor file holds "time_ns code", a model file "level_mv code".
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
        if {[scan $line "%f %d %s" key code extra] != 2} {
            close $handle
            fail "$path:$number: cannot read '$line'"
        }
        if {$code < 0 || $code > 1023} {
            close $handle
            fail "$path:$number: code $code is outside 0 to 1023"
        }
        lappend codes $code
    }
    close $handle
    return $codes
}

if {[llength $argv] != 2} {
    fail "usage: agree.tcl TRANSISTOR_CODES MODEL_CODES"
}
lassign $argv transistor_path model_path
set transistor [read_codes $transistor_path]
set model [read_codes $model_path]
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
