# Tests of the real-number model and its measures

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests model]
file mkdir $work
source [file join $root model measure.tcl]
source [file join $root model spice.tcl]
source [file join $root model params.tcl]

proc read_case {name} {
    global cases
    set file [open [file join $cases $name] r]
    set text [read $file]
    close $file
    return $text
}

proc run_model {name args} {
    global root work
    set dir [file join $work $name]
    puts "model.test: running the model, $name"
    return [exec tclsh [file join $root model run.tcl] {*}$args -dir $dir 2>@1]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Write a parameter file from the good case with some values changed
proc params_with {name changes} {
    global cases work
    set file [open [file join $cases model_params_good.txt] r]
    set text [read $file]
    close $file
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        set key [lindex $line 0]
        if {[dict exists $changes $key]} {
            set line "$key [dict get $changes $key]"
        }
        lappend lines $line
    }
    set path [file join $work $name.params]
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    return $path
}

# Record of a sine of `amplitude` codes around mid-scale, optionally quantised
proc sine_record {count cycles amplitude {quantise 1} {second_bin 0} {second_amplitude 0.0}} {
    set pi [expr {acos(-1.0)}]
    set codes {}
    for {set i 0} {$i < $count} {incr i} {
        set value [expr {511.5 + $amplitude * sin(2.0 * $pi * $cycles * $i / $count)
                         + $second_amplitude * sin(2.0 * $pi * $second_bin * $i / $count)}]
        lappend codes [expr {$quantise ? int(floor($value + 0.5)) : $value}]
    }
    return $codes
}

# Codes of an ideal ramp, shifted by `shift` LSB, whose code `wide` is
# `extra` LSB wider at the cost of the code above it
proc ramp_codes {first step count wide extra {shift 0.0}} {
    set codes {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {($first + $i * $step) / $measure::lsb_v - $shift}]
        set code [expr {int(floor($x + 512))}]
        if {$code == $wide + 1 && $x < $wide + 1 - 512 + $extra} {
            set code $wide
        }
        lappend codes [expr {$code < 0 ? 0 : $code > 1023 ? 1023 : $code}]
    }
    return $codes
}

# FFT and SNDR on known signals
test model-fft-bin {a cosine of amplitude 3 in bin 5 of 64 gives 96 there} -body {
    set samples {}
    for {set i 0} {$i < 64} {incr i} {
        lappend samples [expr {3.0 * cos(2.0 * acos(-1.0) * 5 * $i / 64)}]
    }
    lassign [lindex [measure::fft $samples] 5] re im
    format %.6f [expr {hypot($re, $im)}]
} -result 96.000000

test model-fft-length {a record that is not a power of two fails} -body {
    measure::fft {1 2 3}
} -returnCodes error -match glob -result {*power of two*}

test model-sndr-ideal {a quantised full-scale sine gives 6.02 N + 1.76 dB} -body {
    set sndr [measure::sndr [sine_record 4096 2047 511.5] 2047]
    expr {abs($sndr - (6.02 * 10 + 1.76)) < 0.3}
} -result 1

test model-sndr-tone {a second tone 40 dB down gives 40 dB} -body {
    format %.3f [measure::sndr [sine_record 4096 101 400.0 0 303 4.0] 101]
} -result 40.000

test model-sndr-tone-power {a tone 34 dB down, twice the amplitude, gives 34 dB} -body {
    format %.2f [measure::sndr [sine_record 4096 101 400.0 0 303 8.0] 101]
} -result 33.98

test model-sndr-bin {a tone outside the record fails} -body {
    measure::sndr [sine_record 64 5 100.0] 40
} -returnCodes error -match glob -result {*outside*}

test model-spectrum {a full-scale sine sits at 0 dBFS in its own bin} -body {
    set path [file join $work spectrum.txt]
    measure::write_spectrum $path [sine_record 4096 2047 512.0 0] 937500.0
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file
    lassign [lindex $lines 2047] frequency level
    list $frequency [expr {abs($level) < 0.001}]
} -result {468521.118 1}

# Linearity on known ramps
test model-dnl {a code 1.5 LSB wide followed by one 0.5 LSB wide} -body {
    set step [expr {$measure::lsb_v / 16}]
    set first [expr {-0.4 - 4 * $measure::lsb_v + $step / 2}]
    set count [expr {16 * 1032}]
    set result [measure::linearity [measure::transitions $first $step [ramp_codes $first $step $count 600 0.5]]]
    set rows [dict get $result rows]
    list [format %.2f [lindex $rows 598 1]] [format %.2f [lindex $rows 599 1]] [format %.2f [lindex $rows 600 1]]
} -result {0.00 0.50 -0.50}

test model-offset-sign {a transfer moved up by half an LSB has an offset of +0.5 LSB} -body {
    set step [expr {$measure::lsb_v / 16}]
    set first [expr {-0.4 - 4 * $measure::lsb_v + $step / 2}]
    set count [expr {16 * 1032}]
    set result [measure::linearity [measure::transitions $first $step [ramp_codes $first $step $count 0 0.0 0.5]]]
    list [format %.2f [dict get $result offset_lsb]] [format %.2f [dict get $result full_scale_lsb]]
} -result {0.50 0.50}

test model-worst-first {the worst value first} -body {
    measure::worst {-0.7 0.2 0.5}
} -result -0.7

test model-worst-last {the worst value last} -body {
    measure::worst {0.2 0.5 -0.7}
} -result -0.7

# Code files
test model-codes-garbled {a line that is not a code fails} -body {
    measure::read_codes [file join $cases codes_garbled.txt]
} -returnCodes error -match glob -result {*not a code*}

test model-codes-missing {a missing code file fails} -body {
    measure::read_codes [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*}

# ngspice logs
test model-figures {both forms of a printed figure are read, in order} -body {
    set figures [spice::figures "a0_db=78.6591\na0_db = 77.38\nota: differential loops\nfc_mhz=60.01"]
    lassign [spice::split_at $figures a0_db] first rest
    list [spice::values $first a0_db 1] [spice::values $rest a0_db 1] [spice::values $figures fc_mhz 1]
} -result {78.6591 77.38 60.01}

test model-figures-count {a figure printed fewer times than expected fails} -body {
    spice::values [spice::figures "a0_db = 77.3\na0_db = 77.2"] a0_db 3
} -returnCodes error -match glob -result {*expected 3 of a0_db, found 2*}

test model-noise-shares {device totals are left out and repeated terms both count} -body {
    set file [open [file join $cases model_noise.log] r]
    set shares [spice::noise_shares [read $file]]
    close $file
    list [format %.3e [dict get $shares switches]] [format %.3e [dict get $shares "rppd resistors"]] \
        [format %.3e [dict get $shares "every device"]]
} -result {3.162e-05 2.000e-05 4.796e-05}

test model-noise-none {a log without noise terms fails} -body {
    spice::noise_shares "onoise_spectrum = 1e-9"
} -returnCodes error -match glob -result {*no noise contributions*}

# Parameters from block logs
test model-params-logs {each parameter from hand-written logs of the five runs} -body {
    lassign [params::from_logs [read_case model_ota.log] [read_case model_subadc.log] \
        [read_case model_phasegen.log] [read_case model_caps.log] [read_case model_noise.log]] params
    set values {}
    foreach name {c2p_pf c3n_pf cx1p_pf cx1n_pf cx2p_pf cx2n_pf a1_db_0 a1_db_pos a1_db_neg
                  a2_db_0 a2_db_pos a2_db_neg tau1_ns tau2_ns settle_ns strobe_ns thr_hi_mv thr_lo_mv ktc_uv} {
        lappend values $name [format %.4f [dict get $params $name]]
    }
    set values
} -result {c2p_pf 0.5200 c3n_pf 0.4900 cx1p_pf 0.3500 cx1n_pf 0.3600 cx2p_pf 0.7000 cx2n_pf 0.6900 a1_db_0 80.0000 a1_db_pos 77.0000 a1_db_neg 76.0000 a2_db_0 79.0000 a2_db_pos 75.0000 a2_db_neg 74.0000 tau1_ns 3.1831 tau2_ns 1.5915 settle_ns 30.2333 strobe_ns 14.1667 thr_hi_mv 101.0000 thr_lo_mv -98.0000 ktc_uv 50.0000}

test model-params-swing {an OTA whose output missed -0.4 V fails} -body {
    params::from_logs [read_case model_ota_swing.log] [read_case model_subadc.log] \
        [read_case model_phasegen.log] [read_case model_caps.log] [read_case model_noise.log]
} -returnCodes error -match glob -result {*expected 3 of a0_db, found 2*}

test model-params-silent-switches {a noise run in which the switches add nothing fails} -body {
    set noise "onoise_total = 3.0e-05\nonoise_total_rinp_thermal = 2.0e-05\nonoise_total_n.xbias.xr0.nr1_body thermal noise = 2.0e-05"
    params::from_logs [read_case model_ota.log] [read_case model_subadc.log] \
        [read_case model_phasegen.log] [read_case model_caps.log] $noise
} -returnCodes error -match glob -result {*switches add no noise*}

test model-params-noise-sum {noise terms that miss the total by over 5 % fail} -body {
    set noise "onoise_total = 9.0e-05\nonoise_total_n.xres.xsw.xin1pn.nsg13_lv_nmos_idid = 3.0e-05\nonoise_total_n.xbias.xr0.nr1_body thermal noise = 2.0e-05"
    params::from_logs [read_case model_ota.log] [read_case model_subadc.log] \
        [read_case model_phasegen.log] [read_case model_caps.log] $noise
} -returnCodes error -match glob -result {*not to the total*}

test model-params-gain {the settled gain at each size from the gain deck's cases} -body {
    set params [params::from_gain [read_case model_caps.log] [read_case gain_worst_last.log]]
    set values {}
    foreach name {gain_small_mv gain_small_pct gain_large_mv gain_large_pct} {
        lappend values $name [format %.4f [dict get $params $name]]
    }
    set values
} -result {gain_small_mv 66.6667 gain_small_pct -0.0600 gain_large_mv 233.3333 gain_large_pct -0.1233}

test model-params-gain-garbled {a garbled gain deck log fails} -body {
    params::from_gain [read_case model_caps.log] "cycle 1 d 0 input"
} -returnCodes error -match glob -result {cannot read*}

# Parameter files
test model-params-good {a good parameter file is read} -body {
    set output [run_model params_good -levels 0 -params [file join $cases model_params_good.txt]]
    figure $output code
} -result 511

test model-params-missing {a file without a2_db_neg fails} -body {
    run_model params_missing -levels 0 -params [file join $cases model_params_missing.txt]
} -returnCodes error -match glob -result {*sets 28 of 29 parameters*}

test model-params-garbled {a value with a unit after it fails} -body {
    run_model params_garbled -levels 0 -params [file join $cases model_params_garbled.txt]
} -returnCodes error -match glob -result {*cannot read 'tau2_ns 2.5 ns*}

test model-params-absent {a parameter file that is not there fails} -body {
    run_model params_absent -levels 0 -params [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

test model-params-environment {the parameter script fails outside signoff} -body {
    exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR tclsh [file join $root model params.tcl] 2>@1
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

# Ideal model against the ideal 1.5-bit transfer, code = floor(v/LSB + 511.75)
test model-ideal-levels {the ideal model gives the ideal codes} -body {
    set output [run_model ideal -levels -399 -250 0 0.1 100.4 200 399 450]
    set codes {}
    foreach line [split $output \n] {
        if {[regexp {^code = (\d+)$} $line -> code]} {
            lappend codes $code
        }
    }
    set codes
} -result {1 191 511 511 640 767 1022 1023}

# Finite OTA gain lowers the SNDR, whichever side or OTA loses it
set high_gain [figure [run_model gain_high -sine -params [file join $cases model_params_good.txt]] sndr_db]
foreach {name key} {gain_low_a1_pos a1_db_pos gain_low_a1_neg a1_db_neg gain_low_a2_pos a2_db_pos gain_low_a2_neg a2_db_neg} {
    test model-$name "$key at 40 dB gives a lower SNDR than 77 dB" -body {
        set path [params_with $name [dict create $key 40]]
        set low [figure [run_model $name -sine -params $path] sndr_db]
        expr {$low < $high_gain - 3.0}
    } -result 1
}

test model-gain-small-residue {a stage 3 % low at small residues gives a lower SNDR} -body {
    set path [params_with gain_small_low [dict create gain_small_pct -3]]
    set low [figure [run_model gain_small_low -sine -params $path] sndr_db]
    expr {$low < $high_gain - 3.0}
} -result 1

test model-gain-size-order {gain sizes in the wrong order fail} -body {
    set path [params_with gain_order [dict create gain_small_mv 400]]
    run_model gain_order -levels 0 -params $path
} -returnCodes error -match glob -result {*needs 0 < gain_small_mv < gain_large_mv*}

test model-gain-high {the good parameters give an SNDR near the 10-bit limit} -body {
    expr {$high_gain > 58.0 && $high_gain < 62.5}
} -result 1

cleanupTests
