# EXTBlock over rppd resistors

# Split a GDS stream into records of type, data type and data
proc gds_records {data} {
    set records {}
    set offset 0
    set size [string length $data]
    while {$offset < $size} {
        binary scan $data @${offset}Su length
        if {$length < 4} {
            error "GDS record of length $length at byte $offset"
        }
        binary scan $data @[expr {$offset + 2}]cucu type kind
        lappend records [list $type $kind [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]]
        incr offset $length
    }
    return $records
}

# Pack one record
proc gds_record {type kind body} {
    return "[binary format Sucucu [expr {[string length $body] + 4}] $type $kind]$body"
}

# Decode an eight-byte GDS real
proc gds_real {bytes} {
    binary scan $bytes cu first
    binary scan $bytes Wu mantissa
    set mantissa [expr {$mantissa & 0x00ffffffffffffff}]
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    return [expr {$sign * $mantissa / pow(2, 56) * pow(16, $exponent)}]
}

# Add EXTBlock to every resistor cell of a GDS
# Magic writes the kit's rppd without its EXTBlock layer (111/0), which the
# kit's DRC needs 0.18 um around the resistor's poly. Each cell whose name
# starts with prefix gets the bounding box of its GatPoly (5/0) and PolyRes
# (128/0), grown by 0.18 um.
proc add_extblock {path prefix} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle

    set output ""
    set cell ""
    set layer -1
    set count 0
    set unit 0.0
    foreach record [gds_records $data] {
        lassign $record type kind body
        switch -- $type {
            3 {
                # Database unit in metres
                set unit [gds_real [string range $body 8 15]]
            }
            6 {
                set cell $body
                set box {}
            }
            13 {
                binary scan $body S layer
            }
            16 {
                if {[string match ${prefix}* $cell] && $layer in {5 128}} {
                    binary scan $body I* points
                    foreach {x y} $points {
                        if {$box eq ""} {
                            set box [list $x $y $x $y]
                        }
                        lassign $box x1 y1 x2 y2
                        set box [list [expr {min($x1, $x)}] [expr {min($y1, $y)}] \
                            [expr {max($x2, $x)}] [expr {max($y2, $y)}]]
                    }
                }
            }
            7 {
                # Close a resistor cell with its EXTBlock
                if {[string match ${prefix}* $cell]} {
                    if {$box eq "" || $unit <= 0.0} {
                        error "$path: no resistor poly or unit in $cell"
                    }
                    set grow [expr {round(0.18e-6 / $unit)}]
                    lassign $box x1 y1 x2 y2
                    set x1 [expr {$x1 - $grow}]
                    set y1 [expr {$y1 - $grow}]
                    set x2 [expr {$x2 + $grow}]
                    set y2 [expr {$y2 + $grow}]
                    append output [gds_record 8 0 ""]
                    append output [gds_record 13 2 [binary format S 111]]
                    append output [gds_record 14 2 [binary format S 0]]
                    append output [gds_record 16 3 [binary format I* \
                        [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
                    append output [gds_record 17 0 ""]
                    incr count
                }
                set cell ""
            }
        }
        append output [gds_record $type $kind $body]
    }

    set handle [open $path wb]
    puts -nonewline $handle $output
    close $handle
    puts "extblock: $count resistor cells in $path"
    return $count
}
