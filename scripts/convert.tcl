#!/usr/bin/env tclsh
# Burst conversion and the model's agreement

set root [pwd]
set levels {-399 0 100.4 399}

proc fail {message} {
    puts stderr "convert: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run this bench through signoff"
    }
}
set dir $env(SIGNOFF_DIR)

# Copy a deck with its project includes written inline
# ngspice lowers the case of the d_cosim arguments, so the controller's Icarus
# image under $ROOT is reached through a link of a lower-case name in the run
# folder.
proc inline {path} {
    global root
    if {![file readable $path]} {
        fail "no file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set text ""
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> name]
                && [file pathtype $name] eq "relative"} {
            append text [inline [file join $root $name]]
            continue
        }
        append text [string map [list {$ROOT/build/rtl/leabit_cosim.vvp} cosim.vvp] $line] "\n"
    }
    return $text
}

# Write the burst deck on this corner's netlist
set image [file join $root build rtl leabit_cosim.vvp]
if {![file readable $image]} {
    fail "no Icarus image $image; run make rtl"
}
file delete -force [file join $dir cosim.vvp]
file link -symbolic [file join $dir cosim.vvp] $image
set handle [open [file join $root tb convert.sp] r]
gets $handle title
close $handle
set body [inline [file join $root tb convert.sp]]
set body [string range $body [expr {[string first "\n" $body] + 1}] end]
set deck [file join $dir burst.sp]
set handle [open $deck w]
puts $handle $title
puts $handle ".include $env(SIGNOFF_HEADER)"
puts $handle ".include $env(SIGNOFF_NETLIST)"
puts -nonewline $handle $body
close $handle
if {[string first {$ROOT} $body] >= 0} {
    fail "the burst deck still names \$ROOT (see $deck)"
}

# Run the burst
puts "convert: burst on the transistors at $env(SIGNOFF_CORNER)"
flush stdout
set log [file join $dir burst.log]
file delete -force [file join $dir codes.txt]
set status [catch {exec -ignorestderr sh -c "cd '$dir' && exec ngspice -b burst.sp" >& $log}]
set handle [open $log r]
set text [read $handle]
close $handle
foreach pattern {{timestep too small} {simulation\(s\) aborted} {^Error}} {
    if {[regexp -line -nocase $pattern $text line]} {
        fail "ngspice stopped: [string trim $line] (see $log)"
    }
}
if {$status != 0} {
    fail "ngspice exited with an error (see $log)"
}

# Pass on the deck's own figures
foreach name {p_mw i_refp_ua i_refn_ua} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]
            || ![string is double -strict $value]} {
        fail "the burst printed no number for $name (see $log)"
    }
    puts "$name = $value"
}

# Compare the codes with the levels
if {[catch {exec tclsh [file join $root scripts codes.tcl] \
        [file join $dir codes.txt] {*}$levels} output]} {
    fail $output
}
puts $output

# Run the model on the same levels with this corner's block parameters
set params [file join $dir leabit.params]
puts "convert: model parameters at $env(SIGNOFF_CORNER)"
flush stdout
if {[catch {exec tclsh [file join $root model params.tcl] -out $params 2>@ stderr} output]} {
    fail "model parameters: $output"
}
# The model writes its own codes.txt, so it runs in a folder of its own.
set model_dir [file join $dir model]
file mkdir $model_dir
if {[catch {exec tclsh [file join $root model run.tcl] -levels {*}$levels \
        -params $params -dir $model_dir 2>@ stderr} output]} {
    fail "model run: $output"
}

# Keep the model's codes in the order of the levels
set model_codes [file join $dir model_codes.txt]
set handle [open $model_codes w]
set count 0
foreach line [split $output "\n"] {
    if {[regexp {^run: (\S+) mV gives code (\d+)$} $line -> level code]} {
        puts $handle "$level $code"
        incr count
    }
}
close $handle
if {$count != [llength $levels]} {
    fail "the model gave $count codes for [llength $levels] levels"
}
if {[catch {exec tclsh [file join $root scripts agree.tcl] \
        [file join $dir codes.txt] $model_codes} output]} {
    fail $output
}
puts $output
