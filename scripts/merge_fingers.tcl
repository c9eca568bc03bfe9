#!/usr/bin/env tclsh
# Finger merge of an extracted netlist
#
# Usage: tclsh scripts/merge_fingers.tcl IN.spice OUT.spice
#
# Magic writes one kit transistor for every finger. Fingers of one device
# share their gate, bulk, width and length and connect the same two nets, so
# they are written back as one transistor with ng fingers, the summed width and
# the summed junction areas and perimeters. The PSP model then evaluates each
# device once instead of once a finger. Every other line is kept as it is.

# Convert a SPICE number with its scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> value suffix]} {
        error "not a number: $text"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return [expr {double($value)}]
}

# Read the netlist and join continuation lines
proc read_lines {path} {
    set handle [open $path r]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

# Merge the fingers of every kit transistor
proc merge_fingers {lines} {
    set models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    set summed {ad as pd ps}
    set groups [dict create]
    set output {}
    set count_in 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [lindex $words 5] ni $models} {
            lappend output [list line $line]
            continue
        }
        incr count_in
        lassign $words name drain gate source bulk model
        set params [dict create ng 1]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
                error "$name: parameter '$word' has no value"
            }
            dict set params [string tolower $key] $value
        }
        foreach key [list w l {*}$summed] {
            if {![dict exists $params $key]} {
                error "$name: no $key"
            }
        }

        # Key the group by everything but the summed geometry
        set ends [lsort [list $drain $source]]
        set others [dict remove $params w ng {*}$summed]
        set width [spice_number [dict get $params w]]
        set fingers [dict get $params ng]
        set finger_width [format %.6g [expr {$width / $fingers}]]
        set key [list $model $gate $bulk $ends $finger_width [lsort -stride 2 $others]]

        # Swap the junctions of a finger that runs the other way
        set geometry [dict create]
        foreach item $summed {
            dict set geometry $item [spice_number [dict get $params $item]]
        }
        if {[dict exists $groups $key]} {
            set group [dict get $groups $key]
            if {$drain ne [dict get $group drain]} {
                set geometry [dict create ad [dict get $geometry as] as [dict get $geometry ad] \
                    pd [dict get $geometry ps] ps [dict get $geometry pd]]
            }
            dict set group width [expr {[dict get $group width] + $width}]
            dict set group ng [expr {[dict get $group ng] + $fingers}]
            foreach item $summed {
                dict set group $item [expr {[dict get $group $item] + [dict get $geometry $item]}]
            }
            dict set groups $key $group
        } else {
            dict set groups $key [dict merge $geometry [dict create name $name drain $drain \
                gate $gate source $source bulk $bulk model $model width $width ng $fingers \
                others $others]]
            lappend output [list device $key]
        }
    }

    # Write each group where its first finger stood
    set result {}
    foreach item $output {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        set group [dict get $groups $value]
        set text [format "%s %s %s %s %s %s w=%.6g l=%s ng=%d" \
            [dict get $group name] [dict get $group drain] [dict get $group gate] \
            [dict get $group source] [dict get $group bulk] [dict get $group model] \
            [dict get $group width] [dict get $group others l] [dict get $group ng]]
        foreach key $summed {
            append text [format " %s=%.6g" $key [dict get $group $key]]
        }
        dict for {key param} [dict remove [dict get $group others] l] {
            append text " $key=$param"
        }
        lappend result $text
    }
    return [list $result $count_in [dict size $groups]]
}

# Run from the command line
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv source target
    if {[catch {
        lassign [merge_fingers [read_lines $source]] result count_in count_out
        if {$count_in == 0} {
            error "no kit transistor in $source"
        }
        set handle [open $target w]
        puts $handle [join $result "\n"]
        close $handle
    } message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
    puts "merge_fingers: $source has $count_in fingers in $count_out transistors, written to $target"
}
