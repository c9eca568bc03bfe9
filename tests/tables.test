# Tests of scripts/datasheet_tables.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts datasheet_tables.tcl]
set cases [file join $root tests cases]
set out [file join $root build tests tables]
file mkdir $out

# Run from the root, where the configurations name their includes
proc tables {args} {
    global root script
    return [exec tclsh $script {*}$args 2>@1]
}

proc written {args} {
    global out
    set path [file join $out tables.md]
    file delete $path
    tables -output $path {*}$args
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc row {text name} {
    if {![regexp -line "^\\| `$name` \\|.*\$" $text found]} {
        error "no row $name in: $text"
    }
    return $found
}

set saved_directory [pwd]
cd $root

# Known answers
test tables-known {limit, source, min, typical and max of a trimmed sign-off run} -body {
    set text [written -run "commit 36a13aa" tests/cases/tables.toml tests/cases/tables_values.csv]
    join [lmap name {gain gain_mismatch ota_gain sndr wake_time_stretch gain_low_supply} {row $text $name}] "\n"
} -result [join {
    {| `gain` | Averaged interstage gain: \|G/2 - 1\| | at most 0.25 | extracted leaves | 0.003417 | 0.003417 | 0.126 | % | typical, slow_cold, fast_hot |}
    {| `gain_mismatch` | Averaged interstage gain in 20 fixed-seed mismatch samples | at most 0.25 | extracted leaves | 0.02725 |  | 0.0404 | % | typical (3 samples) |}
    {| `ota_gain` | DC open-loop differential gain of each OTA | at least 66 | extracted leaves | 75.9 | 77.33 | 79.29 | dB | typical, slow_cold, fast_hot |}
    {| `sndr` | Model SNDR | at least 52 |  | no value |  |  | dB |  |}
    {| `wake_time_stretch` | Stretch: first code within 1.2 us | at most 1.2 (stretch) | extracted leaves | 1.366 | 1.366 | 1.366 | us | typical, slow_cold, fast_hot |}
    {| `gain_low_supply` | Averaged interstage gain, ff at 1.14 V and 85 C | at most 0.25 | extracted leaves | 0.008861 |  | 0.008861 | % | fast_hot (dvdd=1.14 vdd=1.14) |}
} "\n"]

test tables-run-name {the text names the run} -body {
    regexp {`signoff run` of commit 36a13aa,} [written -run "commit 36a13aa" \
        tests/cases/tables.toml tests/cases/tables_values.csv]
} -result 1

test tables-drawn {the OTA's own configuration and its extracted run} -body {
    row [written -run "commit 36a13aa" signoff/ota.toml tests/cases/tables_ota_values.csv] ota_gain
} -result {| `ota_gain` | Open-loop DC gain of each OTA, drawn and extracted, with its feedback network and load | at least 66 | extracted | 75.9 | 77.33 | 79.29 | dB | typical, slow_cold, fast_hot |}

test tables-project {every row of the project's configuration is read} -body {
    set text [written -run "commit 36a13aa" signoff/leabit.toml tests/cases/tables_values.csv]
    llength [regexp -all -inline -line {^\| `[a-z0-9_]+` \|} $text]
} -result [llength [regexp -all -inline -line {^\[\[spec\]\]} \
    "[exec cat signoff/leabit.toml][exec cat signoff/leabit.limits.toml]"]]

# Worst, least and greatest in both orders
test tables-order-up {values in rising order} -body {
    set text [written -run "test run" tests/cases/tables.toml tests/cases/tables_order_up.csv]
    list [row $text gain] [row $text ota_gain]
} -result {{| `gain` | Averaged interstage gain: \|G/2 - 1\| | at most 0.25 | extracted leaves | 0.01 | 0.02 | 0.2 | % | typical, slow_cold, fast_hot |} {| `ota_gain` | DC open-loop differential gain of each OTA | at least 66 | extracted and extracted leaves | 68 | 70 | 85 | dB | typical, fast_hot, slow_cold |}}

test tables-order-down {the same values in falling order} -body {
    set text [written -run "test run" tests/cases/tables.toml tests/cases/tables_order_down.csv]
    list [row $text gain] [row $text ota_gain]
} -result {{| `gain` | Averaged interstage gain: \|G/2 - 1\| | at most 0.25 | extracted leaves | 0.01 | 0.02 | 0.2 | % | fast_hot, slow_cold, typical |} {| `ota_gain` | DC open-loop differential gain of each OTA | at least 66 | extracted and extracted leaves | 68 | 70 | 85 | dB | slow_cold, fast_hot, typical |}}

# Output between the marker lines
test tables-insert {the tables replace what stood between the markers} -body {
    set path [file join $out datasheet.md]
    file copy -force tests/cases/datasheet_markers.md $path
    tables -run "test run" -insert $path tests/cases/tables.toml tests/cases/tables_order_up.csv
    set handle [open $path r]
    set text [read $handle]
    close $handle
    list [regexp {old tables} $text] [regexp {^# Datasheet\n\nText before the tables.\n\n<!-- datasheet tables: begin -->\n\nThe tables below} $text] \
        [regexp {\|\n\n<!-- datasheet tables: end -->\n\nText after the tables.\n$} $text]
} -result {0 1 1}

test tables-no-markers {a file without the marker lines fails} -body {
    set path [file join $out no_markers.md]
    file copy -force tests/cases/datasheet_no_markers.md $path
    tables -run "test run" -insert $path tests/cases/tables.toml tests/cases/tables_order_up.csv
} -returnCodes error -match glob -result {*has no line '<!-- datasheet tables: begin -->'*}

# Missing or garbled input
test tables-missing-values {a missing values file fails} -body {
    tables -run "test run" tests/cases/tables.toml tests/cases/no_such_file.csv
} -returnCodes error -match glob -result {*no values file*}

test tables-missing-config {a missing configuration fails} -body {
    tables -run "test run" tests/cases/no_such_file.toml tests/cases/tables_values.csv
} -returnCodes error -match glob -result {*no configuration*}

test tables-garbled {a line of four fields fails} -body {
    tables -run "test run" tests/cases/tables.toml tests/cases/tables_garbled.csv
} -returnCodes error -match glob -result {*tables_garbled.csv:3: cannot read 'gain,slow_cold,0.2,%'*}

test tables-number {a value that is no number fails} -body {
    tables -run "test run" tests/cases/tables.toml tests/cases/tables_number.csv
} -returnCodes error -match glob -result {*tables_number.csv:3: cannot read*}

test tables-header {a file without the header of signoff fails} -body {
    tables -run "test run" tests/cases/tables.toml tests/cases/tables_header.csv
} -returnCodes error -match glob -result {*tables_header.csv:1: expected the header*}

test tables-unknown-row {a row that the configuration lacks fails} -body {
    tables -run "test run" tests/cases/tables.toml tests/cases/tables_unknown_row.csv
} -returnCodes error -match glob -result {*row 'sndr_model' is not a row of*}

test tables-unknown-corner {a corner that the configuration lacks fails} -body {
    tables -run "test run" tests/cases/tables.toml tests/cases/tables_unknown_corner.csv
} -returnCodes error -match glob -result {*'slow_hot' of row 'gain' names no corner*}

test tables-garbled-config {an unquoted string in a configuration fails} -body {
    tables -run "test run" tests/cases/tables_garbled.toml tests/cases/tables_values.csv
} -returnCodes error -match glob -result {*tables_garbled.toml:6: cannot read 'figure = wake.t_us'*}

test tables-unknown-bench {a row of a bench with no known source fails} -body {
    set path [makeFile {} tables_bench.toml]
    set handle [open tests/cases/tables.toml r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map {wake.t_us nobench.t_us} $text]
    close $handle
    tables -run "test run" $path tests/cases/tables_values.csv
} -returnCodes error -match glob -result {*no source is known for the bench 'nobench'*}

test tables-configured {a row of a command with no corner is read and named by its bench} -body {
    set path [makeFile "row,where,value,unit,netlist\nwake_time_stretch,typical,1.1662,us,configured" tables_configured.csv]
    set text [written -run "test run" tests/cases/tables.toml $path]
    regexp -line {^\| `wake_time_stretch` .*$} $text line
    lindex [split $line |] 4
} -result { extracted leaves }

test tables-no-run {tables without the name of their run fail} -body {
    tables tests/cases/tables.toml tests/cases/tables_values.csv
} -returnCodes error -match glob -result {*name the run*}

cd $saved_directory
cleanupTests
