# Tests of scripts/agree.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts agree.tcl]
set cases [file join $root tests cases]

proc agree {args} {
    global script
    return [exec tclsh $script {*}$args 2>@1]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Known answers
test agree-equal {equal codes agree to 0 LSB} -body {
    figure [agree $cases/agree_transistor.txt $cases/agree_model_equal.txt] agree_lsb
} -result 0

# Worst in both orders
test agree-worst-last {the largest difference on the last level} -body {
    figure [agree $cases/agree_transistor.txt $cases/agree_model_last.txt] agree_lsb
} -result 2

test agree-worst-first {the largest difference on the first level} -body {
    figure [agree $cases/agree_transistor.txt $cases/agree_model_first.txt] agree_lsb
} -result 3

# Missing or garbled input
test agree-missing {a missing model file fails} -body {
    agree $cases/agree_transistor.txt $cases/no_such_file.txt
} -returnCodes error -match glob -result {*no code file*}

test agree-garbled {an unreadable model line fails} -body {
    agree $cases/agree_transistor.txt $cases/agree_garbled.txt
} -returnCodes error -match glob -result {*cannot read*}

test agree-short {fewer transistor codes than model codes fails} -body {
    agree $cases/codes_wake.txt $cases/agree_model_equal.txt
} -returnCodes error -match glob -result {*holds 2 codes for 4*}

cleanupTests
