# Leabit model parameters from the block runs

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model spice.tcl]

set clock_ns [expr {1000.0 / 30.0}]

# Check the run environment
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "params: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set output [file join $dir leabit.params]
if {[llength $argv] == 2 && [lindex $argv 0] eq "-out"} {
    set output [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh model/params.tcl ?-out FILE?"
    exit 1
}

if {[catch {
    # Run the block benches at this corner
    set ota [spice::figures [spice::run ota tb/ota.sp $dir]]
    set subadc [spice::figures [spice::run subadc tb/subadc.sp $dir]]
    set phasegen [spice::figures [spice::run phasegen tb/phasegen.sp $dir]]
    set caps [spice::figures [spice::run caps model/caps.sp $dir]]
    set noise_log [spice::run noise model/noise.sp $dir]
    set noise [spice::figures $noise_log]

    # Split the OTA figures after OTA1's last line
    lassign [spice::split_at $ota ugb_mhz] ota1 ota2
    set gains1 [spice::values $ota1 a0_db 3]
    set gains2 [spice::values $ota2 a0_db 3]
    set fc1 [spice::values $ota1 fc_mhz 1]
    set fc2 [spice::values $ota2 fc_mhz 1]

    # Collect the parameters
    set params [dict create]
    foreach cap {c1p c2p c3p c4p c1n c2n c3n c4n} {
        dict set params ${cap}_pf [spice::values $caps ${cap}_pf 1]
    }
    foreach {node sum one two} {
        cx1p sum1p c1p c2p  cx1n sum1n c1n c2n  cx2p sum2p c3p c4p  cx2n sum2n c3n c4n
    } {
        dict set params ${node}_pf [expr {[spice::values $caps ${sum}_pf 1]
                                          - [dict get $params ${one}_pf] - [dict get $params ${two}_pf]}]
    }
    foreach ota {1 2} gains [list $gains1 $gains2] fc [list $fc1 $fc2] {
        lassign $gains zero positive negative
        dict set params a${ota}_db_0 $zero
        dict set params a${ota}_db_pos $positive
        dict set params a${ota}_db_neg $negative
        dict set params tau${ota}_ns [expr {1000.0 / (2.0 * acos(-1.0) * $fc)}]
    }

    # Time to settle: a phase lasts a clock less the largest gap, and its early
    # phase opens the sampling plate before the phase ends. The strobe fires at
    # the falling clock edge.
    set gap [spice::values $phasegen gap_max_ns 1]
    set early [spice::values $phasegen early_ns 1]
    dict set params settle_ns [expr {$clock_ns - $gap - $early}]
    dict set params strobe_ns [expr {$clock_ns / 2.0 - $gap}]

    dict set params thr_hi_mv [spice::values $subadc thr_hi_mv 1]
    dict set params thr_lo_mv [spice::values $subadc thr_lo_mv 1]

    # Take the sampled noise and check who adds to it
    set total [spice::values $noise onoise_total 1]
    set shares [spice::noise_shares $noise_log]
    foreach {group share} $shares {
        if {!($share > 0.0)} {
            error "the $group add no noise to the sampled voltage"
        }
    }
    set leaves [dict get $shares "every device"]
    if {abs($leaves / $total - 1.0) > 0.05} {
        error "the noise of each device sums to $leaves V, not the total $total V"
    }
    dict set params ktc_uv [expr {$total * 1e6}]

    # Check the values that must be positive
    foreach name {c1p_pf c2p_pf c3p_pf c4p_pf c1n_pf c2n_pf c3n_pf c4n_pf tau1_ns tau2_ns settle_ns strobe_ns ktc_uv} {
        if {!([dict get $params $name] > 0.0)} {
            error "parameter $name is not positive: [dict get $params $name]"
        }
    }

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
    foreach {group share} $shares {
        if {$group ne "every device"} {
            puts [format "noise_%s_uv = %.4g" [string map {" " _} $group] [expr {$share * 1e6}]]
        }
    }
    puts "params: wrote $output"
} message]} {
    puts stderr "params: $message"
    exit 1
}
