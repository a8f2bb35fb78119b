source [file join [file dirname [info script]] waves.tcl]

namespace eval measure {}

# SQUARE WAVE
# Levels are plateau means over the third quarter of each phase, so that
# edges and overshoot stay out of them. Edge times are 20 to 80% of those levels.
proc measure::square {t y from to} {
    set top [waves::max_in $t $y $from $to]
    set bottom [waves::min_in $t $y $from $to]
    if {$top - $bottom <= 0} {
        error "measure: flat waveform between $from and $to"
    }
    set mid [expr {0.5 * ($top + $bottom)}]
    set rises [waves::crossings $t $y $mid rise $from $to]
    set falls [waves::crossings $t $y $mid fall $from $to]
    if {[llength $rises] < 2 || [llength $falls] < 2} {
        error "measure: fewer than two whole periods between $from and $to"
    }

    set highs {}
    set lows {}
    set high_widths {}
    set low_widths {}
    foreach rise $rises {
        set fall [first_after $falls $rise]
        if {$fall eq ""} continue
        lappend highs [waves::mean $t $y [expr {$rise + 0.5 * ($fall - $rise)}] [expr {$fall - 0.25 * ($fall - $rise)}]]
        lappend high_widths [expr {$fall - $rise}]
    }
    foreach fall $falls {
        set rise [first_after $rises $fall]
        if {$rise eq ""} continue
        lappend lows [waves::mean $t $y [expr {$fall + 0.5 * ($rise - $fall)}] [expr {$rise - 0.25 * ($rise - $fall)}]]
        lappend low_widths [expr {$rise - $fall}]
    }
    set high [average $highs]
    set low [average $lows]

    set level20 [expr {$low + 0.2 * ($high - $low)}]
    set level80 [expr {$low + 0.8 * ($high - $low)}]
    set rise_times {}
    foreach rise $rises {
        set t20 [last_before [waves::crossings $t $y $level20 rise $from $rise] $rise]
        set t80 [first_after [waves::crossings $t $y $level80 rise $rise $to] $rise]
        if {$t20 ne "" && $t80 ne ""} {lappend rise_times [expr {$t80 - $t20}]}
    }
    set fall_times {}
    foreach fall $falls {
        set t80 [last_before [waves::crossings $t $y $level80 fall $from $fall] $fall]
        set t20 [first_after [waves::crossings $t $y $level20 fall $fall $to] $fall]
        if {$t20 ne "" && $t80 ne ""} {lappend fall_times [expr {$t20 - $t80}]}
    }
    if {![llength $rise_times] || ![llength $fall_times]} {
        error "measure: no whole edge between $from and $to"
    }
    return [dict create high $high low $low \
        rise [tcl::mathfunc::max {*}$rise_times] fall [tcl::mathfunc::max {*}$fall_times] \
        high_width [average $high_widths] low_width [average $low_widths] \
        rises $rises falls $falls]
}

# BURST EDGES
# Turn-on: from the enable edge until y enters [0.9, 1.1] of the high level and stays there up to
# the end of the first high phase. The window closes where the settled wave leaves that band on
# its way down, one data-to-laser delay after the first falling data edge.
proc measure::turn_on {t y enable_edge window_end high} {
    set settled [waves::settle_time $t $y [expr {0.9 * $high}] [expr {1.1 * $high}] $enable_edge $window_end]
    if {$settled eq ""} {
        return ""
    }
    return [expr {$settled - $enable_edge}]
}

# Turn-off: from the enable edge until y stays below limit to the end of the record.
proc measure::turn_off {t y enable_edge limit} {
    if {[lindex $y end] >= $limit} {
        error "measure: still at [lindex $y end] at the end of the record, limit $limit"
    }
    set above [waves::crossings $t $y $limit fall $enable_edge]
    if {![llength $above]} {
        return 0.0
    }
    return [expr {[lindex $above end] - $enable_edge}]
}

# HELPERS
proc measure::average {values} {
    if {![llength $values]} {
        error "measure: nothing to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc measure::first_after {times limit} {
    foreach time $times {
        if {$time > $limit} {return $time}
    }
    return ""
}

proc measure::last_before {times limit} {
    set found ""
    foreach time $times {
        if {$time < $limit} {set found $time}
    }
    return $found
}

# CODES
# A code read from its bit waveforms (LSB first) at time tx.
proc measure::code_at {t bits threshold tx} {
    set code 0
    set weight 1
    foreach bit $bits {
        if {[waves::value_at $t $bit $tx] > $threshold} {
            incr code $weight
        }
        set weight [expr {2 * $weight}]
    }
    return $code
}

# EXTINCTION RATIO
proc measure::ratio_db {high low} {
    if {$low <= 0 || $high <= 0} {
        error "measure: levels $high and $low give no ratio"
    }
    return [expr {10.0 * log10($high / $low)}]
}

# SQUARE-WAVE EXTINCTION RATIO
# The ratio of the plateau levels that measure::square takes, in dB.
proc measure::square_ratio_db {t y from to} {
    set wave [square $t $y $from $to]
    return [ratio_db [dict get $wave high] [dict get $wave low]]
}
