#!/usr/bin/env tclsh
# Leabit logic bench

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Read one count that a bench prints as "name = N"
proc logic::figure {text name} {
    set values {}
    foreach line [split $text "\n"] {
        set line [string trimright $line "\r"]
        if {![regexp "^\\s*$name\\M" $line]} continue
        if {![regexp "^$name = (\\d+)\$" $line -> value]} {
            error "garbled $name line: $line"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "no $name line"
    }
    if {[llength $values] > 1} {
        error "$name printed [llength $values] times"
    }
    return [scan [lindex $values 0] %d]
}

# Run a command in a folder, and return its output with stderr
proc logic::execute {dir args} {
    set here [pwd]
    cd $dir
    set status [catch {exec {*}$args 2>@1} output options]
    cd $here
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "[file tail [lindex $args 0]] exited with [lindex $code 2]:\n$output"
        }
        error "[lindex $args 0] failed: $output"
    }
    return $output
}

# Compile and run one bench, and keep its log
proc logic::simulate {dir name sources} {
    puts "compiling $name"
    flush stdout
    execute $dir iverilog -g2012 -o $name.vvp {*}$sources
    puts "running $name"
    flush stdout
    set output [execute $dir vvp -n $name.vvp]
    set log [open [file join $dir $name.log] w]
    puts $log $output
    close $log
    return $output
}

proc logic::main {} {
    variable root

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build logic]
    }
    file mkdir $dir

    set model [list $root/model/leabit_model.sv $root/model/leabit_analog.sv]
    set controller $root/rtl/leabit_ctrl.sv

    # Run the codes bench around the model
    set output [simulate $dir logic_tb [list $root/tb/logic_tb.sv {*}$model $controller]]
    foreach line [split $output "\n"] {
        if {[string match FAIL* $line]} {
            puts "logic_tb: $line"
        }
    }
    set failures [figure $output failures]
    set checked [figure $output checked]

    # Run the reset test on the controller alone
    set output [simulate $dir reset_tb [list $root/tb/reset_tb.sv $controller]]
    set unknown [figure $output unknown]

    puts "logs in $dir"
    puts "failures = $failures"
    puts "checked = $checked"
    puts "unknown = $unknown"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
