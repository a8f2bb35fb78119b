source [file join [file dirname [info script]] measure.tcl]

namespace eval acquire {
    variable first_pass_periods 56
    variable repeat_pass_periods 66
}

# A pass commits on the falling edge after its last strobe: the 56th CLK rising edge after CAL
# rose for the first pass, 66 more for each repeat pass. The codes are read 10 ns after that
# falling edge, half a period after the strobe.
proc acquire::commit_edges {count} {
    variable first_pass_periods
    variable repeat_pass_periods
    set edges {}
    for {set edge $first_pass_periods} {$edge <= $count} {incr edge $repeat_pass_periods} {
        lappend edges $edge
    }
    return $edges
}

# One dict a completed pass (pass, periods, bias, mod, locked, at_limit), up to the first that
# locked. rises are the CLK rising edges while CAL was high, cal_on the time CAL rose, period the
# CLK period, and periods counts from CAL rising to the commit's falling edge.
proc acquire::passes {t bias_bits mod_bits locked at_limit rises threshold period cal_on} {
    if {[llength $rises] < 2} {
        error "acquire: [llength $rises] CLK edges while CAL was high"
    }
    set edges [commit_edges [llength $rises]]
    if {![llength $edges]} {
        error "acquire: no pass completed in [llength $rises] comparator periods"
    }
    set passes {}
    set pass 0
    foreach edge $edges {
        incr pass
        set commit [expr {[lindex $rises [expr {$edge - 1}]] + 0.5 * $period}]
        set sample [expr {$commit + 0.25 * $period}]
        set lock [expr {[waves::value_at $t $locked $sample] > $threshold}]
        lappend passes [dict create pass $pass periods [expr {($commit - $cal_on) / $period}] \
            bias [measure::code_at $t $bias_bits $threshold $sample] \
            mod [measure::code_at $t $mod_bits $threshold $sample] \
            locked $lock at_limit [expr {[waves::value_at $t $at_limit $sample] > $threshold}]]
        if {$lock} break
    }
    return $passes
}

# One line of the record for a pass.
proc acquire::line {label pass} {
    return [format "%-12s pass %d after %6.2f periods: codes %2d/%2d, LOCKED %d, AT_LIMIT %d" $label \
        [dict get $pass pass] [dict get $pass periods] [dict get $pass bias] [dict get $pass mod] \
        [dict get $pass locked] [dict get $pass at_limit]]
}
