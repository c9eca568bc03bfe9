# Tests of the gain bench's figures

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts gain.tcl]

proc read_case {name} {
    global cases
    set file [open [file join $cases $name] r]
    set text [read $file]
    close $file
    return $text
}

# Figures of a stage log with the capacitances of the model's case
proc stage_figures {name} {
    puts "gain.test: reading $name"
    set caps [gain::capacitances [read_case model_caps.log]]
    return [gain::figures [gain::cycles [read_case $name]] $caps]
}

proc rounded {figures names} {
    set values {}
    foreach name $names {
        lappend values $name [format %.5f [dict get $figures $name]]
    }
    return $values
}

# Known answers
# Each cycle's outputs are 1 % high in A, 1.2 % low in H, and sit a set error
# off on o2, above offsets of 0.1, -0.2 and 0.3 mV. Every summing node moves
# by -1e-4 of the residue and OTA1's reset level by 2e-5 of it.
test gain-errors {signed errors of each phase against the ideal residue} -body {
    rounded [stage_figures gain_worst_last.log] {
        err_a_large_dzero_pct err_h_large_dzero_pct err_avg_large_dzero_pct
        err_avg_small_dplus_pct err_avg_large_dminus_pct err_avg_small_dminus_pct
    }
} -result {err_a_large_dzero_pct 1.00000 err_h_large_dzero_pct -1.20000 err_avg_large_dzero_pct -0.10000 err_avg_small_dplus_pct -0.05000 err_avg_large_dminus_pct -0.15000 err_avg_small_dminus_pct -0.07000}

test gain-residues {each case takes the residue 2 x - d Vr of its own input} -body {
    rounded [stage_figures gain_worst_last.log] {
        residue_large_dzero_mv residue_small_dplus_mv residue_large_dplus_mv residue_large_dminus_mv
    }
} -result {residue_large_dzero_mv 220.00000 residue_small_dplus_mv 40.00000 residue_large_dplus_mv -240.00000 residue_large_dminus_mv 240.00000}

test gain-prediction {the summing-node share with the feedback factors of each phase} -body {
    rounded [stage_figures gain_worst_last.log] {
        fg_a_large_dzero_pct fg_h_large_dzero_pct fg_avg_large_dzero_pct fg_avg_small_dminus_pct
    }
} -result {fg_a_large_dzero_pct -0.02750 fg_h_large_dzero_pct -0.02644 fg_avg_large_dzero_pct -0.04391 fg_avg_small_dminus_pct -0.04391}

test gain-autozero {the reset level of OTA1 with the feedback factors of A and H} -body {
    rounded [stage_figures gain_worst_last.log] {az_avg_large_dzero_pct other_avg_large_dzero_pct}
} -result {az_avg_large_dzero_pct -0.00539 other_avg_large_dzero_pct -0.05070}

test gain-loop-gain {the OTA gain is the output over the summing-node error} -body {
    rounded [stage_figures gain_worst_last.log] {a1_large_dzero_db a2_small_dplus_db settle_large_dplus_pct}
} -result {a1_large_dzero_db 80.08643 a2_small_dplus_db 79.99566 settle_large_dplus_pct 0.00200}

test gain-summary {the offset is half of o2 at a zero input} -body {
    rounded [stage_figures gain_worst_last.log] {err_pct err_a_pct offset_mv}
} -result {err_pct 0.15000 err_a_pct 1.00000 offset_mv 0.15000}

test gain-size-means {the model's two sizes are the means over d} -body {
    rounded [stage_figures gain_worst_last.log] {residue_small_mv err_avg_small_pct residue_large_mv err_avg_large_pct}
} -result {residue_small_mv 66.66667 err_avg_small_pct -0.06000 residue_large_mv 233.33333 err_avg_large_pct -0.12333}

# Worst case in both orders
test gain-worst-last {the worst case last} -body {
    set figures [stage_figures gain_worst_last.log]
    list [dict get $figures worst_case] [format %.5f [dict get $figures err_pct]]
} -result {large_dminus 0.15000}

test gain-worst-first {the worst case first, and positive} -body {
    set figures [stage_figures gain_worst_first.log]
    list [dict get $figures worst_case] [format %.5f [dict get $figures err_pct]]
} -result {large_dzero 0.18000}

# Missing and garbled input
test gain-missing-cycle {a log with a cycle missing fails} -body {
    set text [regsub -line {^cycle 7 .*$} [read_case gain_worst_last.log] ""]
    gain::cycles $text
} -returnCodes error -result {expected 7 cycles, found 6}

test gain-garbled {a reading with a unit after it fails} -body {
    set text [string map {"o2 0.22008 " "o2 0.22008V "} [read_case gain_worst_last.log]]
    gain::cycles $text
} -returnCodes error -match glob -result {cannot read 'cycle 2 *}

test gain-order {cycles out of order fail} -body {
    set text [string map {"cycle 3 " "cycle 4 "} [read_case gain_worst_last.log]]
    gain::cycles $text
} -returnCodes error -result {cycle 4 is out of order}

test gain-no-figures {a deck that found no edge fails} -body {
    gain::cycles "gain: an edge was not found, no figures"
} -returnCodes error -result {the stage deck found no figures}

test gain-empty {an empty log fails} -body {
    gain::cycles ""
} -returnCodes error -result {expected 7 cycles, found 0}

test gain-caps-missing {a capacitance log without sum2n fails} -body {
    gain::capacitances [regsub -line {^sum2n_pf.*$} [read_case model_caps.log] ""]
} -returnCodes error -result {expected 1 of sum2n_pf, found 0}

test gain-dac-sign {a DAC level of the wrong sign leaves a case out} -body {
    set text [string map {"cycle 3 d 1 " "cycle 3 d -1 "} [read_case gain_worst_last.log]]
    gain::figures [gain::cycles $text] [gain::capacitances [read_case model_caps.log]]
} -returnCodes error -match glob -result {*outside 20 mV to Vr*}

test gain-zero-input {a first cycle with an input fails} -body {
    set text [string map {"cycle 1 d 0 input 0 " "cycle 1 d 0 input 0.01 "} [read_case gain_worst_last.log]]
    gain::figures [gain::cycles $text] [gain::capacitances [read_case model_caps.log]]
} -returnCodes error -match glob -result {cycle 1 must take a zero input*}

test gain-environment {the bench fails outside signoff} -body {
    exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR tclsh [file join $root scripts gain.tcl] 2>@1
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

cleanupTests
