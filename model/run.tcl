# Leabit model runs

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model measure.tcl]

set usage "usage: tclsh model/run.tcl -sine | -levels MV ... | -ramp ?-params FILE? ?-dir DIR? ?-seed N? ?-steps N?"

# Coherent sine near Nyquist
set sample_rate 937500.0
set record 4096
set cycles 2047
set amplitude_v 0.4

# Read the options
set mode ""
set params ""
set dir [file join $root build model]
set seed 1
set steps 64
set levels_mv {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set option [lindex $argv $i]
    switch -- $option {
        -sine - -ramp {
            set mode [string range $option 1 end]
        }
        -levels {
            set mode levels
            while {$i + 1 < [llength $argv] && [string is double -strict [lindex $argv [expr {$i + 1}]]]} {
                incr i
                lappend levels_mv [lindex $argv $i]
            }
        }
        -params - -dir - -seed - -steps {
            incr i
            if {$i >= [llength $argv]} {
                puts stderr $usage
                exit 1
            }
            set [string range $option 1 end] [lindex $argv $i]
        }
        default {
            puts stderr "run: unknown option $option"
            puts stderr $usage
            exit 1
        }
    }
}
if {$mode eq "" || ($mode eq "levels" && [llength $levels_mv] == 0)} {
    puts stderr $usage
    exit 1
}
if {![string is integer -strict $seed] || ![string is integer -strict $steps] || $steps < 1} {
    puts stderr "run: -seed and -steps take whole numbers"
    exit 1
}
if {$params ne ""} {
    set params [file normalize $params]
    if {![file readable $params]} {
        puts stderr "run: cannot read $params"
        exit 1
    }
}
file mkdir $dir

# Build the model and its testbench
proc compile {} {
    global root dir
    set sources {}
    foreach source {rtl/leabit_ctrl.sv model/leabit_analog.sv model/leabit_model.sv model/leabit_tb.sv} {
        lappend sources [file join $root $source]
    }
    set image [file join $dir leabit_model.vvp]
    exec iverilog -g2012 -o $image {*}$sources 2>@ stderr
    return $image
}

# Run the model and return its codes
proc simulate {image arguments count} {
    global dir params seed
    set codes [file join $dir codes.txt]
    file delete $codes
    set options [list +codes=$codes +seed=$seed]
    if {$params ne ""} {
        lappend options +params=$params
    }
    set log [file join $dir model.log]
    set failed [catch {exec vvp -n $image {*}$options {*}$arguments > $log 2>@1} message]
    set file [open $log r]
    set text [read $file]
    close $file
    if {$failed || [regexp {(?n)^(FATAL|ERROR|VVP ERROR)} $text]} {
        set reasons [regexp -all -inline {(?n)^(?:FATAL|ERROR|VVP ERROR).*$} $text]
        error "the model failed ([join [concat $reasons [list $message]] {, }]), see $log"
    }
    set result [measure::read_codes $codes]
    if {[llength $result] != $count} {
        error "the model gave [llength $result] codes for $count conversions"
    }
    return $result
}

# Write one level a line in volts
proc write_levels {path levels_v} {
    set file [open $path w]
    foreach level $levels_v {
        puts $file [format %.9f $level]
    }
    close $file
}

if {[catch {
    set image [compile]
    puts "run: model built as $image"

    switch -- $mode {
        sine {
            # Convert the sine and measure it
            puts "run: $record conversions of a [expr {$amplitude_v * 1e3}] mV sine, $cycles cycles"
            set codes [simulate $image [list +cycles=$cycles +count=$record +sine_amp_v=$amplitude_v] $record]
            set sndr [measure::sndr $codes $cycles]
            measure::write_spectrum [file join $dir spectrum.txt] $codes $sample_rate
            puts "run: spectrum in [file join $dir spectrum.txt]"
            puts [format "fin_hz = %.3f" [expr {$cycles * $sample_rate / $record}]]
            puts [format "sndr_db = %.3f" $sndr]
            puts [format "enob_bits = %.3f" [expr {($sndr - 1.76) / 6.02}]]
        }
        levels {
            # Convert each DC level without noise
            set levels_v {}
            foreach level $levels_mv {
                lappend levels_v [expr {$level * 1e-3}]
            }
            set path [file join $dir levels.txt]
            write_levels $path $levels_v
            set codes [simulate $image [list +levels=$path +noise=0] [llength $levels_v]]
            foreach level $levels_mv code $codes {
                puts "run: $level mV gives code $code"
            }
            foreach code $codes {
                puts "code = $code"
            }
        }
        ramp {
            # Step a ramp from 4 LSB below to 4 LSB above full scale
            # The ramp starts half a step off the LSB grid, so that no level sits
            # exactly on a transition of the ideal converter.
            set step [expr {$measure::lsb_v / $steps}]
            set first [expr {-0.4 - 4 * $measure::lsb_v + $step / 2.0}]
            set count [expr {int(round((0.8 + 8 * $measure::lsb_v) / $step)) + 1}]
            set levels_v {}
            for {set k 0} {$k < $count} {incr k} {
                lappend levels_v [expr {$first + $k * $step}]
            }
            set path [file join $dir ramp.txt]
            write_levels $path $levels_v
            puts "run: ramp of $count levels, $steps a LSB"
            set codes [simulate $image [list +levels=$path +noise=0] $count]

            # Measure every code
            set result [measure::linearity [measure::transitions $first $step $codes]]
            set file [open [file join $dir linearity.txt] w]
            set dnl {}
            set inl {}
            foreach row [dict get $result rows] {
                lassign $row code code_dnl code_inl
                puts $file [format "%d %.4f %.4f" $code $code_dnl $code_inl]
                lappend dnl $code_dnl
                lappend inl $code_inl
            }
            close $file
            set missing 0
            foreach value $dnl {
                if {$value <= -0.999} {
                    incr missing
                }
            }
            puts "run: linearity in [file join $dir linearity.txt]"
            puts [format "dnl_lsb = %.4f" [measure::worst $dnl]]
            puts [format "inl_lsb = %.4f" [measure::worst $inl]]
            puts [format "offset_lsb = %.4f" [dict get $result offset_lsb]]
            puts [format "full_scale_lsb = %.4f" [dict get $result full_scale_lsb]]
            puts "missing_codes = $missing"
        }
    }
} message]} {
    puts stderr "run: $message"
    exit 1
}
