#!/usr/bin/env tclsh
# Leabit controller through the ORFS flow

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
source [file join $root scripts flow_figures.tcl]

set cores 2
set corners {slow fast}
set work [file join $root build flow]
set results [file join $work results ihp-sg13g2 leabit_ctrl base]
set reports [file join $work figures]

# Run a command under /usr/bin/time, log its output and add up its CPU time
proc timed {log args} {
    global work cpu
    set times [file join $work time.txt]
    set status [catch {
        exec /usr/bin/time -f "%U %S" -o $times {*}$args >& $log
    } message options]
    if {[file isfile $times]} {
        set handle [open $times r]
        set last [lindex [split [string trim [read $handle]] "\n"] end]
        close $handle
        if {[regexp {^([0-9.]+) ([0-9.]+)$} $last -> user system]} {
            set cpu [expr {$cpu + $user + $system}]
        }
    }
    if {$status != 0} {
        error "[lindex $args 0] failed, see $log"
    }
}

proc main {} {
    global flow_dir root cores corners work results reports cpu

    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
    set cpu 0.0

    # Start from an empty work folder, so that no earlier result is reused
    file delete -force $work
    file mkdir $work $reports

    # Run the stock flow to the final layout
    # Yosys's abc hangs on a long TMPDIR.
    puts "flow: synthesis to routing in $work"
    flush stdout
    set ::env(TMPDIR) /tmp
    timed [file join $work flow.log] make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$work NUM_CORES=$cores
    foreach name {6_final.odb 6_final.spef} {
        if {![file isfile [file join $results $name]]} {
            error "the flow left no $name"
        }
    }

    # Check the routed design
    set ::env(LEABIT_RESULTS) $results
    set ::env(LEABIT_REPORTS) $reports
    set ::env(LEABIT_SDC) [file join $flow_dir constraint.sdc]
    puts "flow: DRC and antenna check"
    flush stdout
    timed [file join $reports checks.log] openroad -no_init -no_splash -exit -threads $cores \
        [file join $flow_dir checks.tcl]

    # Time each corner in a session of its own
    set libraries {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
    foreach corner $corners {
        puts "flow: timing at the $corner corner"
        flush stdout
        set ::env(LEABIT_CORNER) $corner
        set ::env(LEABIT_LIBERTY) [file join $platform lib [dict get $libraries $corner]]
        timed [file join $reports timing_$corner.log] openroad -no_init -no_splash -exit \
            -threads $cores [file join $flow_dir timing.tcl]
    }

    set figures [flow::figures $reports $corners]
    puts [format "flow: CPU time %.1f s (user + system)" $cpu]
    flow::print $figures
}

if {[catch main message]} {
    puts stderr "flow: $message"
    exit 1
}
