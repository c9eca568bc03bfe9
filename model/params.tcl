# Leabit model parameters from the block runs

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model spice.tcl]

namespace eval params {
    variable clock_ns [expr {1000.0 / 30.0}]
}

# Stage parameters from the logs of the five runs
# Returns the parameters and the noise shares, each a dict.
proc params::from_logs {ota_log subadc_log phasegen_log caps_log noise_log} {
    variable clock_ns
    set ota [spice::figures $ota_log]
    set subadc [spice::figures $subadc_log]
    set phasegen [spice::figures $phasegen_log]
    set caps [spice::figures $caps_log]
    set noise [spice::figures $noise_log]
    set params [dict create]

    # Read the capacitors, and the rest of each summing node
    foreach cap {c1p c2p c3p c4p c1n c2n c3n c4n} {
        dict set params ${cap}_pf [spice::values $caps ${cap}_pf 1]
    }
    foreach {node sum one two} {
        cx1p sum1p c1p c2p  cx1n sum1n c1n c2n  cx2p sum2p c3p c4p  cx2n sum2n c3n c4n
    } {
        dict set params ${node}_pf [expr {[spice::values $caps ${sum}_pf 1]
                                          - [dict get $params ${one}_pf] - [dict get $params ${two}_pf]}]
    }

    # Take each OTA's gains and loop crossover
    # The ota bench prints OTA1's figures down to its ugb_mhz, then OTA2's, and the
    # gains in the order 0 V, +0.4 V and -0.4 V of output.
    lassign [spice::split_at $ota ugb_mhz] ota1 ota2
    foreach number {1 2} figures [list $ota1 $ota2] {
        lassign [spice::values $figures a0_db 3] zero positive negative
        dict set params a${number}_db_0 $zero
        dict set params a${number}_db_pos $positive
        dict set params a${number}_db_neg $negative
        set fc [spice::values $figures fc_mhz 1]
        dict set params tau${number}_ns [expr {1000.0 / (2.0 * acos(-1.0) * $fc)}]
    }

    # Take the settling time and the strobe instant from the phase edges
    # A phase lasts a clock less the largest gap, and its early phase opens the
    # sampled plate before the phase ends. The strobe fires at the falling edge.
    set gap [spice::values $phasegen gap_max_ns 1]
    set early [spice::values $phasegen early_ns 1]
    dict set params settle_ns [expr {$clock_ns - $gap - $early}]
    dict set params strobe_ns [expr {$clock_ns / 2.0 - $gap}]

    dict set params thr_hi_mv [spice::values $subadc thr_hi_mv 1]
    dict set params thr_lo_mv [spice::values $subadc thr_lo_mv 1]

    # Take the sampled noise and check who adds to it
    set total [spice::values $noise onoise_total 1]
    set shares [spice::noise_shares $noise_log]
    dict for {group share} $shares {
        if {!($share > 0.0)} {
            error "the $group add no noise to the sampled voltage"
        }
    }
    set terms [dict get $shares "every device"]
    if {abs($terms / $total - 1.0) > 0.05} {
        error "the noise terms add up to $terms V, not to the total of $total V"
    }
    dict set params ktc_uv [expr {$total * 1e6}]

    # Check the values that must be positive
    foreach name {c1p_pf c2p_pf c3p_pf c4p_pf c1n_pf c2n_pf c3n_pf c4n_pf tau1_ns tau2_ns settle_ns strobe_ns ktc_uv} {
        if {!([dict get $params $name] > 0.0)} {
            error "parameter $name is not positive: [dict get $params $name]"
        }
    }
    return [list $params $shares]
}

# Settled gain of the stage at its two residue sizes, from the OTA steps
# The ota_step bench prints OTA1's signed errors, then OTA2's, for residues of
# 0.04 V and 0.4 V. The stage's averaged error is OTA1's in A and H plus OTA2's
# in S.
proc params::from_step {step_log} {
    set figures [spice::figures $step_log]
    set params [dict create]
    dict set params gain_small_mv [spice::values $figures step_small_mv 1]
    dict set params gain_large_mv [spice::values $figures step_large_mv 1]
    foreach size {small large} {
        lassign [spice::values $figures err_${size}_signed_pct 2] ota1 ota2
        dict set params gain_${size}_pct [expr {$ota1 + $ota2}]
    }
    return $params
}

# Run the blocks at the corner and write the parameter file
proc params::main {argv} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set output [file join $dir leabit.params]
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-out"} {
        set output [lindex $argv 1]
    } elseif {[llength $argv] != 0} {
        error "usage: tclsh model/params.tcl ?-out FILE?"
    }

    # Run the block benches and the stage decks
    set logs {}
    foreach {name source} {
        ota tb/ota.sp  subadc model/subadc.sp  phasegen tb/phasegen.sp
        caps model/caps.sp  noise model/noise.sp
    } {
        lappend logs [spice::run $name $source $dir]
    }
    lassign [from_logs {*}$logs] params shares
    set step [spice::run ota_step tb/ota_step.sp $dir]
    set params [dict merge $params [from_step $step]]

    # Write the parameter file
    set file [open $output w]
    puts $file "# Leabit stage parameters at $env(SIGNOFF_CORNER), written by model/params.tcl"
    dict for {name value} $params {
        puts $file [format "%s %.6g" $name $value]
    }
    close $file

    # Report what was used
    dict for {name value} $params {
        puts [format "%s = %.6g" $name $value]
    }
    dict for {group share} $shares {
        if {$group ne "every device"} {
            puts [format "noise_%s_uv = %.4g" [string map {" " _} $group] [expr {$share * 1e6}]]
        }
    }
    puts "params: wrote $output"
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {params::main $argv} message]} {
        puts stderr "params: $message"
        exit 1
    }
}
