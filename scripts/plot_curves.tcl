#!/usr/bin/env tclsh
# Datasheet curves

package require cmdline
package require crc32

set root [file dirname [file dirname [file normalize [info script]]]]
set max_png_bytes 100000

proc fail {message} {
    puts stderr "plot_curves: $message"
    exit 1
}

proc progress {message} {
    puts "plot_curves: $message"
    flush stdout
}

# A plain decimal number, never nan or inf
proc is_finite {value} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        && abs($value) < 1e300}]
}

# Read rows of numbers, skipping blank lines, comments and one header line
proc read_columns {path names} {
    if {![file readable $path]} {
        fail "no data file $path"
    }
    set count [llength $names]
    set handle [open $path r]
    set rows {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} continue
        if {$rows eq {} && $fields eq $names} continue
        set numeric [expr {[llength $fields] == $count}]
        foreach field $fields {
            if {![is_finite $field]} {
                set numeric 0
            }
        }
        if {!$numeric} {
            close $handle
            fail "$path:$number: cannot read '$line' as $names"
        }
        lappend rows $fields
    }
    close $handle
    if {[llength $rows] < 2} {
        fail "$path holds [llength $rows] data lines, too few to plot"
    }
    return $rows
}

# Read the figures a bench printed as name = number
proc read_figures {path names} {
    if {![file readable $path]} {
        fail "no run log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            fail "$path holds [expr {[llength $found] / 2}] lines '$name = number', not one"
        }
        set value [lindex $found 1]
        if {![is_finite $value]} {
            fail "$path: $name = $value is not a number"
        }
        lappend values $value
    }
    return $values
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc quote {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\""
}

# Frequency where the gain first falls through 0 dB, interpolated on log f
proc unity_gain_hz {rows} {
    set previous {}
    foreach row $rows {
        lassign $row frequency gain
        if {$previous ne {}} {
            lassign $previous f0 g0
            if {$g0 > 0 && $gain <= 0} {
                set fraction [expr {$g0 / ($g0 - $gain)}]
                return [expr {exp(log($f0) + $fraction * (log($frequency) - log($f0)))}]
            }
        }
        set previous $row
    }
    return {}
}

# OTA open-loop gain and phase at each corner
proc plot_ota_ac {work png run inputs} {
    set plots {}
    set index 0
    foreach input $inputs {
        if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $input -> corner path]} {
            fail "'$input' is not CORNER=FILE"
        }
        set rows [read_columns $path {frequency gain_db phase_deg}]
        set a0 [lindex $rows 0 1]
        set ugb [unity_gain_hz $rows]
        if {$ugb eq {}} {
            fail "$path: the gain never falls through 0 dB"
        }
        progress [format "%s: a0_db = %.2f at %g Hz, ugb_mhz = %.1f" \
            $corner $a0 [lindex $rows 0 0] [expr {$ugb / 1e6}]]
        incr index
        set data [file join $work $corner.dat]
        set text ""
        foreach row $rows {
            append text [join $row " "] "\n"
        }
        write_file $data $text
        lappend plots [list $data $corner $index]
    }
    if {$plots eq {}} {
        fail "ota-ac needs at least one CORNER=FILE"
    }

    set gain_lines {}
    set phase_lines {}
    foreach plot $plots {
        lassign $plot data corner style
        lappend gain_lines "[quote $data] using 1:2 with lines linestyle $style title [quote $corner]"
        lappend phase_lines "[quote $data] using 1:3 with lines linestyle $style notitle"
    }
    set script [gnuplot_head $png 640 520]
    append script "set multiplot layout 2,1 title [quote "OTA1 open-loop gain and phase, extracted OTA\n$run"] font ',11'\n"
    append script "set lmargin 10\n"
    append script "set logscale x\nset format x '%.0s%c'\nset grid\n"
    append script "set xrange \[10:1e10\]\n"
    append script "set ylabel 'gain (dB)'\nset key top right\n"
    append script "plot [join $gain_lines {, }]\n"
    append script "set xlabel 'frequency (Hz)'\nset ylabel 'phase (deg)'\nset ytics 45\n"
    append script "plot [join $phase_lines {, }]\n"
    append script "unset multiplot\n"
    return $script
}

# Averaged and phase A gain error without and with the C2 skew
proc plot_gain_skew {work png run inputs} {
    if {[llength $inputs] != 2} {
        fail "gain-skew needs the run logs of gain and gain_skew"
    }
    lassign $inputs plain skewed
    lassign [read_figures $plain {err_pct err_a_pct}] plain_err plain_a
    lassign [read_figures $skewed {err_pct err_a_pct}] skew_err skew_a
    progress "gain: err_pct = $plain_err, err_a_pct = $plain_a"
    progress "gain_skew: err_pct = $skew_err, err_a_pct = $skew_a"

    set data [file join $work gain_skew.dat]
    write_file $data "\"C2 as drawn\" $plain_err $plain_a\n\"C2 2 % large\" $skew_err $skew_a\n"
    set script [gnuplot_head $png 640 400]
    append script "set title [quote "Interstage gain error at typical, extracted OTA and array\n$run"] font ',11'\n"
    append script "set style data histogram\nset style histogram clustered gap 1\n"
    append script "set style fill solid 0.8 border -1\nset boxwidth 0.9\n"
    append script "set ylabel 'gain error (%)'\nset yrange \[0:*\]\nset grid ytics\nset key top left\n"
    append script "set arrow from graph 0, first 0.25 to graph 1, first 0.25 nohead dashtype 2 linecolor rgb '#c00000'\n"
    append script "set label 'limit of the averaged error, 0.25 %' at graph 0.02, first 0.25 offset 0,0.7 textcolor rgb '#c00000'\n"
    # Put each value over its bar, a sixth of a cluster off its centre
    append script "plot [quote $data] using 2:xtic(1) linestyle 1 title 'averaged, |G/2 - 1|', '' using 3 linestyle 2 title 'phase A alone', \\\n"
    append script "    '' using (\$0 - 1.0/6):2:(sprintf('%.3g %%', \$2)) with labels offset 0,0.7 notitle, \\\n"
    append script "    '' using (\$0 + 1.0/6):3:(sprintf('%.3g %%', \$3)) with labels offset 0,0.7 notitle\n"
    return $script
}

# Model output spectrum
# The DC bin is left out, because the mid-scale code puts it near full scale.
# Bins that the model wrote at -300 dBFS for no power stay under the floor.
proc plot_spectrum {work png run inputs} {
    if {[llength $inputs] != 1} {
        fail "spectrum needs one file of frequency_hz level_dbfs"
    }
    set rows {}
    foreach row [read_columns [lindex $inputs 0] {frequency_hz level_dbfs}] {
        if {[lindex $row 0] > 0} {
            lappend rows $row
        }
    }
    if {[llength $rows] < 2} {
        fail "[lindex $inputs 0] holds [llength $rows] bins above DC, too few to plot"
    }
    set peak [lindex $rows 0]
    set lowest [lindex $rows 0 1]
    foreach row $rows {
        if {[lindex $row 1] > [lindex $peak 1]} {
            set peak $row
        }
        set lowest [expr {min($lowest, [lindex $row 1])}]
    }
    set floor [expr {20 * floor(max($lowest, -200) / 20.0)}]
    progress [format "spectrum: %d bins above DC, peak %.2f dBFS at %.6g Hz" \
        [llength $rows] [lindex $peak 1] [lindex $peak 0]]

    set data [file join $work spectrum.dat]
    set text ""
    foreach row $rows {
        lassign $row frequency level
        append text [format "%.9g %.6g\n" [expr {$frequency / 1e3}] $level]
    }
    write_file $data $text
    set script [gnuplot_head $png 640 400]
    append script "set title [quote "Output spectrum, model\n$run"] font ',11'\n"
    append script "set xlabel 'frequency (kHz)'\nset ylabel 'level (dBFS)'\nset grid\n"
    append script "set xrange \[0:*\]\nset yrange \[$floor:10\]\n"
    append script "plot [quote $data] using 1:2 with lines linestyle 1 notitle\n"
    return $script
}

# Model DNL and INL against code
proc plot_linearity {work png run inputs} {
    if {[llength $inputs] != 1} {
        fail "linearity needs one file of code dnl_lsb inl_lsb"
    }
    set path [lindex $inputs 0]
    set rows [read_columns $path {code dnl_lsb inl_lsb}]
    set worst_dnl {0 0}
    set worst_inl {0 0}
    foreach row $rows {
        lassign $row code dnl inl
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            fail "$path: code $code is not a whole number from 0 to 1023"
        }
        if {abs($dnl) > abs([lindex $worst_dnl 1])} {
            set worst_dnl [list $code $dnl]
        }
        if {abs($inl) > abs([lindex $worst_inl 1])} {
            set worst_inl [list $code $inl]
        }
    }
    progress [format "linearity: %d codes, worst DNL %+.3f LSB at code %d, worst INL %+.3f LSB at code %d" \
        [llength $rows] [lindex $worst_dnl 1] [lindex $worst_dnl 0] \
        [lindex $worst_inl 1] [lindex $worst_inl 0]]

    set data [file join $work linearity.dat]
    set text ""
    foreach row $rows {
        append text [join $row " "] "\n"
    }
    write_file $data $text
    set script [gnuplot_head $png 640 520]
    append script "set multiplot layout 2,1 title [quote "DNL and INL, model\n$run"] font ',11'\n"
    append script "set lmargin 10\n"
    append script "set grid\nset xrange \[0:1023\]\nset xtics 128\n"
    append script "set ylabel 'DNL (LSB)'\n"
    append script "plot [quote $data] using 1:2 with steps linestyle 1 notitle\n"
    append script "set xlabel 'code'\nset ylabel 'INL (LSB)'\n"
    append script "plot [quote $data] using 1:3 with lines linestyle 2 notitle\n"
    append script "unset multiplot\n"
    return $script
}

# Start a script with its terminal, output and line styles
proc gnuplot_head {png width height} {
    set script "set terminal pngcairo size $width,$height font 'sans,9' noenhanced\n"
    append script "set output [quote $png]\n"
    append script "set linetype 1 linecolor rgb '#1f4e9c' linewidth 1.5\n"
    append script "set style line 1 linecolor rgb '#1f4e9c' linewidth 1.5\n"
    append script "set style line 2 linecolor rgb '#d07020' linewidth 1.5\n"
    append script "set style line 3 linecolor rgb '#2a8a3a' linewidth 1.5\n"
    return $script
}

# Say in the picture where it came from
# A tEXt chunk goes right after the 33 bytes of signature and header.
proc stamp_png {png comment} {
    set handle [open $png rb]
    set data [read $handle]
    close $handle
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n"} {
        fail "$png is not a PNG file"
    }
    set body "tEXtComment\x00[encoding convertto iso8859-1 $comment]"
    set chunk [binary format I [expr {[string length $body] - 4}]]
    append chunk $body [binary format I [crc::crc32 -- $body]]
    set handle [open $png wb]
    puts -nonewline $handle "[string range $data 0 32]$chunk[string range $data 33 end]"
    close $handle
}

set options {
    {run.arg "" "name of the run that made the data, for the title"}
    {work.arg "" "folder for the data and the gnuplot script (default build/plots/NAME)"}
}
set usage "-run NAME ?-work DIR? ota-ac|gain-skew|spectrum|linearity OUTPUT.png INPUT ..."
if {[catch {array set params [::cmdline::getoptions argv $options $usage]} message]} {
    fail $message
}
if {[llength $argv] < 3} {
    fail "usage: plot_curves.tcl $usage"
}
set inputs [lassign $argv kind png]
if {$params(run) eq ""} {
    fail "name the run that made the data with -run"
}
set commands {ota-ac plot_ota_ac gain-skew plot_gain_skew spectrum plot_spectrum linearity plot_linearity}
if {![dict exists $commands $kind]} {
    fail "unknown plot '$kind', expected one of [join [dict keys $commands] {, }]"
}
if {[file extension $png] ne ".png"} {
    fail "the output $png must end in .png"
}
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed (Debian package gnuplot-nox)"
}

# Write the data and the script
set work $params(work)
if {$work eq ""} {
    set work [file join $root build plots [file rootname [file tail $png]]]
}
file mkdir $work
set png [file normalize $png]
set script [[dict get $commands $kind] $work $png $params(run) $inputs]
set script_path [file join $work plot.gp]
write_file $script_path $script

# Draw
progress "running gnuplot on $script_path"
file delete $png
if {[catch {exec gnuplot $script_path 2>@1} message]} {
    fail "gnuplot failed: $message"
}
if {![file exists $png]} {
    fail "gnuplot wrote no $png"
}
stamp_png $png "Generated by scripts/plot_curves.tcl ($kind) from [join $inputs { }], $params(run)"
set size [file size $png]
if {$size >= $max_png_bytes} {
    fail "$png is $size bytes, over the $max_png_bytes allowed"
}
progress "wrote $png ($size bytes)"
