# Tests of scripts/codes.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts codes.tcl]
set cases [file join $root tests cases]

proc codes {args} {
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
test codes-burst {the four burst levels against hand-worked codes} -body {
    figure [codes $cases/codes_burst.txt -399 0 100.4 399] err_lsb
} -result 0.500

test codes-scale {200 mV is code 767.5, so a factor of 2 in the LSB shows} -body {
    figure [codes $cases/codes_plus200.txt 200] err_lsb
} -result 0.500

test codes-sign {a swapped input sign is an error of half the range} -body {
    figure [codes $cases/codes_plus200.txt -200] err_lsb
} -result 511.500

# Worst in both orders
test codes-worst-first {the worst code first} -body {
    figure [codes $cases/codes_worst_first.txt -399 0] err_lsb
} -result 2.220

test codes-worst-last {the worst code last} -body {
    figure [codes $cases/codes_worst_last.txt 0 -399] err_lsb
} -result 2.220

# Time to the first code
test codes-release {release at 100 ns and the first code at 1466 ns} -body {
    figure [codes -release 100 $cases/codes_wake.txt 360] t_us
} -result 1.3660

test codes-release-late {a release after the first code fails} -body {
    codes -release 1500 $cases/codes_wake.txt 360
} -returnCodes error -match glob -result {*comes before the release*}

# Missing or garbled input
test codes-missing {a missing code file fails} -body {
    codes $cases/no_such_file.txt 0
} -returnCodes error -match glob -result {*no code file*}

test codes-garbled {an unreadable line fails} -body {
    codes $cases/codes_garbled.txt 0 0
} -returnCodes error -match glob -result {*cannot read*}

test codes-short {fewer codes than levels fails} -body {
    codes $cases/codes_plus200.txt 200 0
} -returnCodes error -match glob -result {*holds 1 codes for 2 levels*}

test codes-range {a code beyond 1023 fails} -body {
    codes $cases/codes_range.txt 0
} -returnCodes error -match glob -result {*outside 0 to 1023*}

test codes-level {a level that is no number fails} -body {
    codes $cases/codes_plus200.txt 2OO
} -returnCodes error -match glob -result {*is not a number*}

cleanupTests
