#!/usr/bin/env tclsh
# Datasheet figure tables

package require cmdline
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
set begin_marker "<!-- datasheet tables: begin -->"
set end_marker "<!-- datasheet tables: end -->"

proc fail {message} {
    puts stderr "datasheet_tables: $message"
    exit 1
}

proc progress {message} {
    puts stderr "datasheet_tables: $message"
}

# TOML values
# Only what the sign-off configurations hold: strings, numbers, booleans,
# arrays and inline tables. Each parser takes the text and an index and
# returns the value and the index after it.
proc skip_space {text index} {
    while {$index < [string length $text] && [string is space [string index $text $index]]} {
        incr index
    }
    return $index
}

proc parse_value {text index} {
    set index [skip_space $text $index]
    set char [string index $text $index]
    switch -- $char {
        "\"" { return [parse_string $text $index] }
        "'" {
            set end [string first ' $text [expr {$index + 1}]]
            if {$end < 0} { error "unterminated string" }
            return [list [string range $text [expr {$index + 1}] [expr {$end - 1}]] [expr {$end + 1}]]
        }
        "\[" { return [parse_array $text $index] }
        "\{" { return [parse_table $text $index] }
    }
    if {![regexp {\A[-+0-9A-Za-z_.:]+} [string range $text $index end] word]} {
        error "no value at '[string range $text $index end]'"
    }
    set next [expr {$index + [string length $word]}]
    if {$word eq "true" || $word eq "false"} {
        return [list $word $next]
    }
    set number [string map {_ {}} $word]
    if {![string is double -strict $number]} {
        error "'$word' is not a value"
    }
    return [list $number $next]
}

proc parse_string {text index} {
    set value ""
    incr index
    while {$index < [string length $text]} {
        set char [string index $text $index]
        if {$char eq "\""} {
            return [list $value [expr {$index + 1}]]
        }
        if {$char eq "\\"} {
            incr index
            set escape [string index $text $index]
            switch -- $escape {
                n { append value "\n" }
                t { append value "\t" }
                "\"" - "\\" { append value $escape }
                u {
                    append value [format %c [scan [string range $text [expr {$index + 1}] [expr {$index + 4}]] %x]]
                    incr index 4
                }
                default { error "unknown escape \\$escape" }
            }
        } else {
            append value $char
        }
        incr index
    }
    error "unterminated string"
}

proc parse_array {text index} {
    set items {}
    set index [skip_comments $text [expr {$index + 1}]]
    while {[string index $text $index] ne "\]"} {
        lassign [parse_value $text $index] item index
        lappend items $item
        set index [skip_comments $text $index]
        if {[string index $text $index] eq ","} {
            set index [skip_comments $text [expr {$index + 1}]]
        } elseif {[string index $text $index] ne "\]"} {
            error "expected , or \] in an array"
        }
    }
    return [list $items [expr {$index + 1}]]
}

proc parse_table {text index} {
    set table {}
    set index [skip_space $text [expr {$index + 1}]]
    while {[string index $text $index] ne "\}"} {
        if {![regexp {\A([A-Za-z0-9_-]+)\s*=} [string range $text $index end] match key]} {
            error "expected a key in an inline table"
        }
        lassign [parse_value $text [expr {$index + [string length $match]}]] item index
        dict set table $key $item
        set index [skip_space $text $index]
        if {[string index $text $index] eq ","} {
            set index [skip_space $text [expr {$index + 1}]]
        } elseif {[string index $text $index] ne "\}"} {
            error "expected , or \} in an inline table"
        }
    }
    return [list $table [expr {$index + 1}]]
}

# Skip spaces, newlines and comments inside a multi-line array
proc skip_comments {text index} {
    while 1 {
        set index [skip_space $text $index]
        if {[string index $text $index] ne "#"} {
            return $index
        }
        set end [string first "\n" $text $index]
        if {$end < 0} {
            return [string length $text]
        }
        set index $end
    }
}

# An array value may run over several lines until its brackets close
proc is_open {text} {
    set depth 0
    set quote ""
    set length [string length $text]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $text $index]
        if {$quote ne ""} {
            if {$char eq "\\" && $quote eq "\""} {
                incr index
            } elseif {$char eq $quote} {
                set quote ""
            }
            continue
        }
        switch -- $char {
            "\"" - "'" { set quote $char }
            "#" {
                set index [string first "\n" $text $index]
                if {$index < 0} break
            }
            "\[" - "\{" { incr depth }
            "\]" - "\}" { incr depth -1 }
        }
    }
    return [expr {$depth > 0}]
}

# Read the rows and corners of a configuration and of what it includes
proc read_config {path {seen {}}} {
    global root
    if {![file readable $path]} {
        fail "no configuration $path"
    }
    if {[file normalize $path] in $seen} {
        fail "$path includes itself"
    }
    lappend seen [file normalize $path]
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set config [dict create name [file rootname [file tail $path]] specs {} corners {}]
    set section top
    set entry {}
    set number 0
    set count [llength $lines]
    while {$number < $count} {
        set line [lindex $lines $number]
        incr number
        set first $number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} continue

        # Start a table or an entry of an array of tables
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $trimmed -> name]} {
            set config [close_entry $config $section $entry]
            set section $name
            set entry {}
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $trimmed -> name]} {
            set config [close_entry $config $section $entry]
            set section "table $name"
            set entry {}
            continue
        }

        # Read a key and its value
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $trimmed -> key text]} {
            fail "$path:$first: cannot read '$line'"
        }
        while {[is_open $text] && $number < $count} {
            append text "\n" [lindex $lines $number]
            incr number
        }
        if {[catch {parse_value $text 0} result]} {
            fail "$path:$first: cannot read '$line': $result"
        }
        lassign $result value index
        set rest [string trim [string range $text $index end]]
        if {$rest ne "" && [string index $rest 0] ne "#"} {
            fail "$path:$first: cannot read '$line': '$rest' after the value"
        }
        if {$section eq "top" && $key eq "include"} {
            set includes $value
            if {[string index [string trim $text] 0] ne "\["} {
                set includes [list $value]
            }
            foreach include $includes {
                set included [read_config [file join $root $include] $seen]
                dict lappend config specs {*}[dict get $included specs]
                dict lappend config corners {*}[dict get $included corners]
            }
        } elseif {$section eq "top" && $key eq "name"} {
            dict set config name $value
        }
        dict set entry $key $value
    }
    return [close_entry $config $section $entry]
}

proc close_entry {config section entry} {
    switch -- $section {
        spec { dict lappend config specs $entry }
        corner { dict lappend config corners $entry }
    }
    return $config
}

# Read the values a sign-off run left, one figure a line
proc read_values {path} {
    if {![file readable $path]} {
        fail "no values file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path:1: expected the header row,where,value,unit,netlist, found '[lindex $lines 0]'"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split -alternate $line} fields] || [llength $fields] != 5} {
            fail "$path:$number: cannot read '$line'"
        }
        lassign $fields row where value unit netlist
        # A command that simulates no corner leaves "configured".
        if {$row eq "" || $where eq "" || ![is_finite $value]
                || $netlist ni {layout schematic configured}} {
            fail "$path:$number: cannot read '$line'"
        }
        lappend values [list $row $where $value $unit $netlist]
    }
    return $values
}

# A plain decimal number, never nan or inf
proc is_finite {value} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        && abs($value) < 1e300}]
}

proc number {value} {
    return [format %.4g $value]
}

proc limit_text {spec} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "at least [number [dict get $spec min]]"
    }
    if {[dict exists $spec max]} {
        lappend parts "at most [number [dict get $spec max]]"
    }
    set text [join $parts " and "]
    if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

# Worst of a list against the limit, the largest where there is a max
proc worst {spec values} {
    set sorted [lsort -real $values]
    if {[dict exists $spec max] || ![dict exists $spec min]} {
        return [lindex $sorted end]
    }
    return [lindex $sorted 0]
}

# Say where a row was run: corners, crossings and mismatch samples
proc over_text {places} {
    set names {}
    set samples {}
    foreach where $places {
        set rest [lassign $where corner]
        if {[lindex $rest 0] eq "sample"} {
            dict incr samples $corner
            set name $corner
        } elseif {$rest eq {}} {
            set name $corner
        } else {
            set name "$corner ($rest)"
        }
        if {$name ni $names} {
            lappend names $name
        }
    }
    set parts {}
    foreach name $names {
        if {[dict exists $samples $name]} {
            lappend parts "$name ([dict get $samples $name] samples)"
        } else {
            lappend parts $name
        }
    }
    return [join $parts ", "]
}

# Source of each bench's figures
# signoff names a run "schematic" whenever one cell in it is a schematic, and
# the benches hold the kit's logic cells as schematics, so the benches of the
# macro configuration, which hold every drawn leaf extracted, are named here.
set bench_sources {
    convert   "extracted leaves"
    wake      "extracted leaves"
    sleep     "extracted leaves"
    gain      "extracted leaves"
    gain_skew "extracted leaves"
    gain_cases "extracted leaves"
    ota       "extracted leaves"
    ota_step  "extracted leaves"
    bias      "extracted leaves"
    subadc    "extracted leaves"
    phasegen  "extracted leaves"
    ron       "schematic"
    model     "model"
    logic     "RTL"
    flow      "routed layout"
}

# Source of a row: a drawn block's own run is extracted, others follow the bench
# The model's agreement is a figure of the burst bench, so it names both.
proc source_text {spec netlist} {
    global bench_sources
    if {$netlist eq "layout"} {
        return "extracted"
    }
    set bench [lindex [split [dict get $spec figure] .] 0]
    if {[dict get $spec figure] eq "convert.agree_lsb"} {
        return "extracted leaves and model"
    }
    if {![dict exists $bench_sources $bench]} {
        fail "no source is known for the bench '$bench' of row '[dict get $spec name]'"
    }
    return [dict get $bench_sources $bench]
}

proc escape {text} {
    return [string map {| \\|} $text]
}

# One table for a configuration and its run
proc table {config_path values_path} {
    set config [read_config $config_path]
    set values [read_values $values_path]
    set name [dict get $config name]

    set corners {}
    set typical {}
    foreach corner [dict get $config corners] {
        lappend corners [dict get $corner name]
        if {[dict exists $corner process] && [dict get $corner process] eq "tt"} {
            set typical [dict get $corner name]
        }
    }
    set rows {}
    foreach spec [dict get $config specs] {
        lappend rows [dict get $spec name]
    }

    # Check every value against its configuration
    set by_row {}
    foreach value $values {
        lassign $value row where number unit netlist
        set index [lsearch -exact $rows $row]
        if {$index < 0} {
            fail "$values_path: row '$row' is not a row of $config_path"
        }
        set spec [lindex [dict get $config specs] $index]
        if {[dict exists $spec unit] && [dict get $spec unit] ne $unit} {
            fail "$values_path: row '$row' is in '$unit', $config_path gives '[dict get $spec unit]'"
        }
        if {[lindex $where 0] ni $corners} {
            fail "$values_path: '$where' of row '$row' names no corner of $config_path"
        }
        dict lappend by_row $row $value
    }

    set text "### `$name`\n\n"
    append text "| Row | Figure | Limit | Source | Min | Typical | Max | Unit | Over |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    set measured 0
    foreach spec [dict get $config specs] {
        set row [dict get $spec name]
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : ""}]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set cells [list "`$row`" [escape $about] [limit_text $spec]]
        if {![dict exists $by_row $row]} {
            lappend cells "" "no value" "" "" $unit ""
            append text "| [join $cells { | }] |\n"
            continue
        }
        incr measured
        set numbers {}
        set at_typical {}
        set sources {}
        set places {}
        foreach value [dict get $by_row $row] {
            lassign $value - where number unit netlist
            lappend numbers $number
            if {$where eq $typical} {
                lappend at_typical $number
            }
            set source [source_text $spec $netlist]
            if {$source ni $sources} {
                lappend sources $source
            }
            lappend places $where
        }
        set sorted [lsort -real $numbers]
        set typical_text [expr {$at_typical eq {} ? "" : [number [worst $spec $at_typical]]}]
        lappend cells [join [lsort $sources] " and "] [number [lindex $sorted 0]] \
            $typical_text [number [lindex $sorted end]] $unit [over_text $places]
        append text "| [join $cells { | }] |\n"
    }
    progress "$name: $measured of [llength $rows] rows measured, [llength $values] values"
    return $text
}

set options {
    {run.arg "" "the run that left the values, such as its commit"}
    {output.arg "" "write the tables to this file"}
    {insert.arg "" "put the tables between the marker lines of this file"}
}
set usage "-run NAME ?-output FILE | -insert FILE? CONFIG VALUES ?CONFIG VALUES ...?"
if {[catch {array set params [::cmdline::getoptions argv $options $usage]} message]} {
    fail $message
}
if {[llength $argv] < 2 || [llength $argv] % 2 != 0} {
    fail "usage: datasheet_tables.tcl $usage"
}
if {$params(run) eq ""} {
    fail "name the run that left the values with -run"
}
if {$params(output) ne "" && $params(insert) ne ""} {
    fail "give -output or -insert, not both"
}

# Build the tables
set text "The tables below are generated by `scripts/datasheet_tables.tcl` from the\n"
append text "`signoff run` of $params(run), so edit the generator, not the tables.\n"
append text "Typical is the worst value at the typical corner against the limit. Min and\n"
append text "max are taken over every corner, crossing and mismatch sample of the row.\n"
append text "Source is what was simulated: \"extracted leaves\" is a bench that holds\n"
append text "every drawn leaf extracted, with estimated wires between the leaves,\n"
append text "\"extracted\" is a drawn block's own run, \"schematic\" a bench of devices\n"
append text "alone, and \"model\" is the real-number\n"
append text "model with its parameters from block runs of the same corner.\n"
foreach {config values} $argv {
    progress "reading $config and $values"
    append text "\n" [table $config $values]
}

# Write them out
if {$params(insert) ne ""} {
    set path $params(insert)
    if {![file readable $path]} {
        fail "no file $path to insert into"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set begin [lsearch -exact $lines $begin_marker]
    set end [lsearch -exact $lines $end_marker]
    if {$begin < 0 || $end < $begin} {
        fail "$path has no line '$begin_marker' followed by '$end_marker'"
    }
    set lines [concat [lrange $lines 0 $begin] [list "" [string trimright $text] ""] [lrange $lines $end end]]
    set handle [open $path w]
    puts -nonewline $handle [join $lines "\n"]
    close $handle
    progress "wrote the tables into $path"
} elseif {$params(output) ne ""} {
    set handle [open $params(output) w]
    puts -nonewline $handle $text
    close $handle
    progress "wrote $params(output)"
} else {
    puts -nonewline $text
}
