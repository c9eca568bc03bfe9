# Leabit model measures

namespace eval measure {
    variable full_scale_codes 512.0
    variable lsb_v [expr {0.8 / 1024}]
}

# Read one integer code a line
proc measure::read_codes {path} {
    set file [open $path r]
    set codes {}
    set number 0
    while {[gets $file line] >= 0} {
        incr number
        set line [string trim $line]
        if {![string is integer -strict $line] || $line < 0 || $line > 1023} {
            close $file
            error "measure: line $number of $path is not a code: '$line'"
        }
        lappend codes $line
    }
    close $file
    if {[llength $codes] == 0} {
        error "measure: $path holds no codes"
    }
    return $codes
}

# Transform a record of 2^k real samples
# Iterative radix-2, decimation in time. Returns the bins 0 to N/2 as pairs of
# real and imaginary parts.
proc measure::fft {samples} {
    set count [llength $samples]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "measure: an FFT needs a power of two samples, got $count"
    }

    # Load in bit-reversed order
    set bits 0
    while {(1 << $bits) < $count} { incr bits }
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($i >> $b) & 1)}]
        }
        lset re $reversed [expr {double([lindex $samples $i])}]
    }

    # Combine butterflies
    set pi [expr {acos(-1.0)}]
    for {set span 1} {$span < $count} {set span [expr {$span * 2}]} {
        set step [expr {-$pi / $span}]
        for {set k 0} {$k < $span} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set i $k} {$i < $count} {incr i [expr {2 * $span}]} {
                set j [expr {$i + $span}]
                set xr [lindex $re $j]
                set xi [lindex $im $j]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $i]
                set ui [lindex $im $i]
                lset re $i [expr {$ur + $tr}]
                lset im $i [expr {$ui + $ti}]
                lset re $j [expr {$ur - $tr}]
                lset im $j [expr {$ui - $ti}]
            }
        }
    }

    set bins {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        lappend bins [list [lindex $re $k] [lindex $im $k]]
    }
    return $bins
}

# One-sided power of each bin, as a fraction of a full-scale sine's power
proc measure::bin_power {codes} {
    variable full_scale_codes
    set count [llength $codes]
    set power {}
    set k 0
    foreach bin [fft $codes] {
        lassign $bin re im
        set magnitude2 [expr {($re * $re + $im * $im) / double($count) / $count}]
        if {$k > 0 && $k < $count / 2} {
            set magnitude2 [expr {2.0 * $magnitude2}]
        }
        lappend power [expr {$magnitude2 / ($full_scale_codes * $full_scale_codes / 2.0)}]
        incr k
    }
    return $power
}

# SNDR of a coherent record whose tone sits in bin `cycles`
# Everything but DC and the tone's own bin is noise and distortion, so the
# record must hold a whole number of cycles.
proc measure::sndr {codes cycles} {
    set power [bin_power $codes]
    set count [llength $codes]
    if {$cycles <= 0 || $cycles >= $count / 2} {
        error "measure: tone bin $cycles is outside 1 to [expr {$count / 2 - 1}]"
    }
    set signal [lindex $power $cycles]
    set rest 0.0
    for {set k 1} {$k <= $count / 2} {incr k} {
        if {$k != $cycles} {
            set rest [expr {$rest + [lindex $power $k]}]
        }
    }
    if {$signal <= 0.0 || $rest <= 0.0} {
        error "measure: no tone or no noise in the record"
    }
    return [expr {10.0 * log10($signal / $rest)}]
}

# Write `frequency_hz level_dbfs` for every bin
proc measure::write_spectrum {path codes sample_rate} {
    set count [llength $codes]
    set file [open $path w]
    set k 0
    foreach power [bin_power $codes] {
        set level [expr {$power > 0.0 ? 10.0 * log10($power) : -300.0}]
        puts $file [format "%.3f %.3f" [expr {$k * $sample_rate / $count}] $level]
        incr k
    }
    close $file
}

# Transition levels from a uniform ramp, one code a level
# T(k) between codes k - 1 and k sits at the first level plus one step for each
# sample below code k, less half a step, so a missing code has zero width.
proc measure::transitions {first step codes} {
    set below [lrepeat 1025 0]
    foreach code $codes {
        lset below [expr {$code + 1}] [expr {[lindex $below [expr {$code + 1}]] + 1}]
    }
    set cumulative 0
    set levels {}
    for {set k 1} {$k <= 1023} {incr k} {
        incr cumulative [lindex $below $k]
        lappend levels [expr {$first + $step * $cumulative - $step / 2.0}]
    }
    return $levels
}

# DNL and INL of every code from its transitions
# The ideal transition into code k is at (k - 512) LSB. INL is taken against the
# line through the first and last transitions.
proc measure::linearity {transitions} {
    variable lsb_v
    if {[llength $transitions] != 1023} {
        error "measure: need 1023 transitions, got [llength $transitions]"
    }
    set first [lindex $transitions 0]
    set last [lindex $transitions end]
    set width [expr {($last - $first) / 1022.0}]
    if {$width <= 0.0} {
        error "measure: the ramp gave no rising transfer"
    }

    set rows {}
    for {set k 1} {$k <= 1022} {incr k} {
        set low [lindex $transitions [expr {$k - 1}]]
        set high [lindex $transitions $k]
        set dnl [expr {($high - $low) / $width - 1.0}]
        set inl [expr {($low - ($first + ($k - 1) * $width)) / $width}]
        lappend rows [list $k $dnl $inl]
    }

    set offset [expr {$first / $lsb_v - (1 - 512)}]
    set full_scale [expr {$last / $lsb_v - (1023 - 512)}]
    return [dict create rows $rows offset_lsb $offset full_scale_lsb $full_scale]
}

# Worst of a column, by magnitude
proc measure::worst {values} {
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}
