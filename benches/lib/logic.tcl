namespace eval logic {}

# The count printed on the one line 'name = N' of a testbench's output. A missing, repeated or
# garbled line is an error, because the testbench then did not reach its end.
proc logic::count {output name} {
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*$" $output]
    if {[llength $lines] == 0} {
        error "logic: no line '$name = N', so the testbench did not reach its end"
    }
    if {[llength $lines] > 1} {
        error "logic: [llength $lines] lines '$name = N', expected one"
    }
    set line [string trim [lindex $lines 0]]
    if {![regexp "^$name\\s*=\\s*(\\d+)$" $line -> value]} {
        error "logic: cannot read '$line' as a count"
    }
    return [scan $value %d]
}

# The lines of failed checks, each beginning 'FAIL '.
proc logic::failed_checks {output} {
    return [regexp -all -inline -line {^FAIL .*$} $output]
}

# The lines of false and missed locks, each beginning 'MISS '.
proc logic::lock_misses {output} {
    return [regexp -all -inline -line {^MISS .*$} $output]
}
