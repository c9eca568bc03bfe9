#!/usr/bin/env tclsh
# Figures of the routed controller

namespace eval flow {}

proc flow::read_report {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Count the violations of a detailed-router DRC report
# A clean design gives an empty report. Each violation is a type line, a
# sources line and a box line, and any other line is garbled.
proc flow::drc_count {text} {
    set count 0
    set expect type
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} continue
        switch -regexp -- $line {
            {^violation type: \S} {
                if {$expect ne "type"} {
                    error "DRC report: violation $count has no box"
                }
                incr count
                set expect box
            }
            {^\s+srcs: } {
                if {$expect ne "box"} {
                    error "DRC report: sources outside a violation: $line"
                }
            }
            {^\s+bbox = \([-0-9.]+, [-0-9.]+\) - \([-0-9.]+, [-0-9.]+\) on Layer \S+$} {
                if {$expect ne "box"} {
                    error "DRC report: box outside a violation: $line"
                }
                set expect type
            }
            default {
                error "DRC report: garbled line: $line"
            }
        }
    }
    if {$expect ne "type"} {
        error "DRC report: violation $count has no box"
    }
    return $count
}

# Read the number of nets with antenna violations from an OpenROAD log
proc flow::antenna_count {text} {
    set counts {}
    foreach line [split $text "\n"] {
        if {![string match *ANT-0002* $line]} continue
        if {![regexp {\[INFO ANT-0002\] Found (\d+) net violations\.$} [string trimright $line] -> count]} {
            error "antenna log: garbled line: $line"
        }
        lappend counts $count
    }
    if {[llength $counts] != 1} {
        error "antenna log: [llength $counts] net violation counts, expected one"
    }
    return [scan [lindex $counts 0] %d]
}

# Find the worst slack of an OpenSTA path report
proc flow::worst_slack {text} {
    set worst {}
    foreach line [split $text "\n"] {
        if {![regexp {slack} $line]} continue
        if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack]} {
            error "path report: garbled slack line: $line"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "path report: no slack"
    }
    return $worst
}

# Gather the figures of the reports in a folder
proc flow::figures {dir corners} {
    set figures [dict create]
    dict set figures violations [expr {
        [drc_count [read_report [file join $dir drc.rpt]]]
        + [antenna_count [read_report [file join $dir checks.log]]]}]
    foreach check {setup hold} {
        set worst {}
        foreach corner $corners {
            set slack [worst_slack [read_report [file join $dir ${check}_$corner.rpt]]]
            dict set figures ${check}_slack_${corner}_ns $slack
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
        dict set figures ${check}_slack_ns $worst
    }
    return $figures
}

proc flow::print {figures} {
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 2} {
        puts stderr "usage: flow_figures.tcl REPORTS CORNER..."
        exit 2
    }
    if {[catch {flow::figures [lindex $::argv 0] [lrange $::argv 1 end]} figures]} {
        puts stderr "flow figures: $figures"
        exit 1
    }
    flow::print $figures
}
