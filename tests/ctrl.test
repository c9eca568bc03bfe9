# Tests of the controller in Icarus

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build tests]
file mkdir $build

test ctrl-bench {wake time, codes and power-down with the clock stopped} -body {
    exec iverilog -g2012 -o $build/ctrl_tb.vvp \
        $root/tests/rtl/ctrl_tb.sv $root/rtl/leabit_ctrl.sv
    set output [exec vvp -n $build/ctrl_tb.vvp]
    puts $output
    lindex [split [string trim [regsub -all -line {^.*\$finish called.*$} $output ""]] "\n"] end
} -result PASS

cleanupTests
