# Tests of scripts/logic.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root build tests logic]
file mkdir $build
source [file join $root scripts logic.tcl]

proc case {name} {
    global cases
    set handle [open [file join $cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# Known answers
test logic-pass {a clean bench log} -body {
    list [logic::figure [case logic_pass.log] failures] [logic::figure [case logic_pass.log] checked]
} -result {0 1665}

test logic-fail {a bench log with failures, which its FAIL lines do not count} -body {
    list [logic::figure [case logic_fail.log] failures] [logic::figure [case logic_fail.log] checked]
} -result {183 1665}

test logic-reset {a reset log with unknown bits, after a start that was all unknown} -body {
    logic::figure [case logic_reset_unknown.log] unknown
} -result 6

# Missing or garbled lines
test logic-missing {a missing count fails} -body {
    logic::figure [case logic_missing.log] checked
} -returnCodes error -result {no checked line}

test logic-garbled {a count that is not a whole number fails} -body {
    logic::figure [case logic_garbled.log] failures
} -returnCodes error -result {garbled failures line: failures = 0x10}

test logic-twice {a count printed twice fails} -body {
    logic::figure [case logic_twice.log] failures
} -returnCodes error -result {failures printed 2 times}

# Benches that cannot run
test logic-compile {a bench that does not compile fails} -body {
    logic::simulate $build broken [list $cases/logic_broken.sv]
} -returnCodes error -match glob -result {iverilog exited with *}

test logic-stop {a bench that stops with an error fails} -body {
    logic::simulate $build fatal [list $cases/logic_fatal.sv]
} -returnCodes error -match glob -result {vvp exited with 1*stopped*}

cleanupTests
