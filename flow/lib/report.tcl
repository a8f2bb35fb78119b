namespace eval flow_report {}

proc flow_report::read_file {path} {
    if {![file readable $path]} {
        error "no report file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ROUTING
# The detailed router writes one record for each violation, a "violation type:" line followed by
# indented lines. A clean route leaves the report empty.
proc flow_report::drc_count {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[string match "violation type:*" $line]} {
            incr count
        } elseif {![string is space [string index $line 0]]} {
            error "garbled routing DRC report: \"$line\""
        }
    }
    return $count
}

# The count after the router's last iteration.
proc flow_report::route_log_violations {text} {
    set found [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} $text]
    if {![llength $found]} {
        error "no violation count in the route log"
    }
    return [lindex $found end]
}

# ANTENNAS
proc flow_report::antenna_nets {text} {
    set found [regexp -all -inline -line {ANT-0002\]\s+Found (\S+) net violations} $text]
    if {![llength $found]} {
        error "no antenna check in the log"
    }
    set count [lindex $found end]
    if {![string is digit -strict $count]} {
        error "antenna count is not a number: $count"
    }
    return $count
}

# SLACK
# Every "worst slack max|min X" line of the log counts, and the smallest value is the worst.
proc flow_report::worst_slack {text side} {
    if {$side ni {max min}} {
        error "side must be max or min, not $side"
    }
    set found [regexp -all -inline -line "^worst slack $side (\\S+)\\s*\$" $text]
    if {![llength $found]} {
        error "no $side slack in the log"
    }
    set worst {}
    foreach {line value} $found {
        if {![regexp {^[-+]?\d+(\.\d*)?([eE][-+]?\d+)?$} $value]} {
            error "$side slack is not a number: $value"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# LEAKAGE
# The Total row of report_power, read by the column names of its header. A zero means the
# library bound no cell, so it is an error like a missing table.
proc flow_report::leakage_ua {text volts} {
    if {![string is double -strict $volts] || $volts <= 0} {
        error "supply must be a positive voltage, not $volts"
    }
    set headers [regexp -all -inline -line {^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$} $text]
    if {[llength $headers] != 1} {
        error "[llength $headers] power reports in the log, expected one"
    }
    set rows [regexp -all -inline -line {^Total\s+.*$} $text]
    if {[llength $rows] != 1} {
        error "[llength $rows] Total rows in the power report, expected one"
    }
    set fields [regexp -all -inline {\S+} [lindex $rows 0]]
    if {[llength $fields] != 6} {
        error "garbled Total row: \"[lindex $rows 0]\""
    }
    set leakage [lindex $fields 3]
    if {![regexp {^[-+]?\d+(\.\d*)?([eE][-+]?\d+)?$} $leakage]} {
        error "leakage power is not a number: $leakage"
    }
    if {$leakage <= 0} {
        error "leakage power is $leakage W, so no cell was bound to the library"
    }
    return [expr {$leakage / $volts * 1e6}]
}
