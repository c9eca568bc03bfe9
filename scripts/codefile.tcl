# Code files of the benches

# Read one code a line after a number: "time_ns code" or "level_mv code"
# The caller defines fail, which reports and exits.
proc read_codes {path} {
    if {![file readable $path]} {
        fail "no code file $path"
    }
    set handle [open $path r]
    set codes {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        if {[scan $line "%f %d %s" key code extra] != 2} {
            close $handle
            fail "$path:$number: cannot read '$line'"
        }
        if {$code < 0 || $code > 1023} {
            close $handle
            fail "$path:$number: code $code is outside 0 to 1023"
        }
        lappend codes [list $key $code]
    }
    close $handle
    return $codes
}
