# Tests of scripts/merge_fingers.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts merge_fingers.tcl]
set cases [file join $root tests cases]
set output [file join [temporaryDirectory] merged.spice]

proc merge {source} {
    global script output
    file delete $output
    exec tclsh $script $source $output 2>@1
    set handle [open $output r]
    set text [read $handle]
    close $handle
    return $text
}

proc device {text name} {
    if {![regexp -line "^$name \[^\n\]*\$" $text line]} {
        error "no $name in: $text"
    }
    return $line
}

# Known answers
test merge-pair {two fingers, one turned round, become one device of 10 um} -body {
    device [merge $cases/merge_fingers.spice] X0
} -result {X0 d1 g s b sg13_lv_nmos w=1e-05 l=0.5u ng=2 ad=1.9e-12 as=2.3e-12 pd=1.076e-05 ps=1.388e-05 pre_layout=0}

test merge-length {a finger of another length stays apart} -body {
    device [merge $cases/merge_fingers.spice] X2
} -result {X2 d1 g s b sg13_lv_nmos w=5e-06 l=1u ng=1 ad=9.5e-13 as=9.5e-13 pd=5.38e-06 ps=5.38e-06 pre_layout=0}

test merge-drain {a finger on another drain stays apart} -body {
    device [merge $cases/merge_fingers.spice] X3
} -result {X3 d2 g s b sg13_lv_nmos w=5e-06 l=0.5u ng=1 ad=9.5e-13 as=9.5e-13 pd=5.38e-06 ps=5.38e-06 pre_layout=0}

test merge-count {the merged finger is gone and every other line stays} -body {
    set text [merge $cases/merge_fingers.spice]
    list [regexp -line {^X1 } $text] [regexp -line {^X4 d1 s g b cap_cmim l=4u w=4u$} $text] \
        [regexp -line {^Cw0 d1 d2 1.5e-16$} $text] [regexp -line {^\.ends pair$} $text]
} -result {0 1 1 1}

test merge-report {the script reports fingers and devices} -body {
    exec tclsh $script $cases/merge_fingers.spice $output 2>@1
} -match glob -result {*has 4 fingers in 3 transistors*}

# Bad input
test merge-garbled {a finger without a width fails} -body {
    merge $cases/merge_garbled.spice
} -returnCodes error -match glob -result {*X0: no w*}

test merge-missing {a missing netlist fails} -body {
    merge $cases/no_such_netlist.spice
} -returnCodes error -match glob -result {*no_such_netlist*}

test merge-empty {a netlist without transistors fails} -body {
    merge $cases/codes_burst.txt
} -returnCodes error -match glob -result {*no kit transistor*}

cleanupTests
