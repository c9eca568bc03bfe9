# Leabit model bench

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set mode -sine
if {$argv eq "-ramp"} {
    set mode -ramp
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh model/bench.tcl ?-ramp?"
    exit 1
}
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "bench: SIGNOFF_DIR is not set, run this through signoff"
    exit 1
}
set dir $env(SIGNOFF_DIR)
set params [file join $dir leabit.params]

# Take the parameters at this corner, then run the model on them
foreach step [list \
        [list model/params.tcl -out $params] \
        [list model/run.tcl $mode -params $params -dir $dir]] {
    if {[catch {exec tclsh {*}$step 2>@ stderr} output]} {
        puts $output
        puts stderr "bench: tclsh $step failed"
        exit 1
    }
    puts $output
}
