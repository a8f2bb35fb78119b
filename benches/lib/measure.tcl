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

# CALIBRATION WINDOW
# The first CAL rising edge, the falling edge after it and the CLK rising edges between them.
proc measure::cal_window {t calibrate clock threshold} {
    set cal_on [lindex [waves::crossings $t $calibrate $threshold rise] 0]
    if {$cal_on eq ""} {
        error "measure: CAL does not rise in the record"
    }
    set cal_off [lindex [waves::crossings $t $calibrate $threshold fall $cal_on] 0]
    if {$cal_off eq ""} {
        error "measure: CAL does not fall after it rose"
    }
    return [list $cal_on $cal_off [waves::crossings $t $clock $threshold rise $cal_on $cal_off]]
}

# EXTINCTION RATIO
proc measure::ratio_db {high low} {
    if {$low <= 0 || $high <= 0} {
        error "measure: levels $high and $low give no ratio"
    }
    return [expr {10.0 * log10($high / $low)}]
}

# BURST-ON FROM AN ENABLE EDGE
# Turn-on within the first high phase after the enable edge. A phase closes where its own falling
# edge leaves the 90% level, looked for from its falling data edge up to the mean settled
# data-to-laser delay (from the last ten falling data edges) plus a quarter period. The delay
# drifts by tens of ps through a burst while VCASN recovers from its dip, so the settled delay
# alone would close the first phase early or late. A phase whose current is already below 90%
# at its data edge has no such crossing and closes at the settled delay. Where the first phase
# does not settle, the later phases are tried and the result names the phase that did (0 for the
# first).
proc measure::burst_on {t y enable_on data_falls high} {
    if {[llength $data_falls] < 10} {
        error "measure: [llength $data_falls] falling data edges after the enable edge, need ten"
    }
    set delays {}
    foreach fall [lrange $data_falls end-9 end] {
        set leave [first_after [waves::crossings $t $y [expr {0.9 * $high}] fall $fall] $fall]
        if {$leave ne ""} {lappend delays [expr {$leave - $fall}]}
    }
    set delay [average $delays]
    set quarter [expr {0.25 * ([lindex $data_falls end] - [lindex $data_falls 0]) / ([llength $data_falls] - 1)}]
    set phase 0
    foreach fall $data_falls {
        set own [first_after [waves::crossings $t $y [expr {0.9 * $high}] fall $fall \
            [expr {$fall + $delay + $quarter}]] $fall]
        set close [expr {$own ne "" ? $own - 1e-12 : $fall + $delay - 10e-12}]
        set on [turn_on $t $y $enable_on $close $high]
        if {$on ne ""} {
            return [dict create on $on phase $phase]
        }
        incr phase
    }
    error "measure: the laser current never settles within 10% after the enable edge"
}

# DATA RATES
# Half the mean spacing of successive data edges of one sense.
proc measure::half_period {edges} {
    if {[llength $edges] < 2} {
        error "measure: fewer than two data edges for a period"
    }
    return [expr {([lindex $edges end] - [lindex $edges 0]) / (2.0 * ([llength $edges] - 1))}]
}

# Delays from each data edge to y crossing level in direction (rise or fall), each looked for in
# the half period after its edge. A reversal can cross the level three times on one edge. The
# delay is then taken to the last crossing in the edge's direction, the time after which y stays
# on its new side, and the edge is counted in ambiguous.
proc measure::edge_delays {t y edges half level direction} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not $direction"
    }
    if {![llength $edges]} {
        error "measure: no data edges for a delay"
    }
    set delays {}
    set ambiguous 0
    foreach edge $edges {
        set end [expr {$edge + $half}]
        set all [waves::crossings $t $y $level both $edge $end]
        set along [waves::crossings $t $y $level $direction $edge $end]
        if {![llength $along]} {
            error "measure: no $direction crossing of $level within $half s of the data edge at $edge"
        }
        if {[llength $all] > 1} {incr ambiguous}
        lappend delays [expr {[lindex $along end] - $edge}]
    }
    return [dict create delays $delays ambiguous $ambiguous]
}

# Largest move against the edge's direction, for each data edge in edges. The edge starts where y
# first passes 10% of the swing from its old level and ends where y first reaches its new level,
# or after half when it never does. A wrong-way move ahead of the 10% point is not counted.
proc measure::edge_reversal {t y edges half high low direction} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not $direction"
    }
    if {$high <= $low} {
        error "measure: high level $high is not above low level $low"
    }
    if {![llength $edges]} {
        error "measure: no data edges for a reversal"
    }
    if {$direction eq "rise"} {
        set sign 1.0
        set start_level [expr {$low + 0.1 * ($high - $low)}]
        set final $high
    } else {
        set sign -1.0
        set start_level [expr {$high - 0.1 * ($high - $low)}]
        set final $low
    }
    set worst 0.0
    foreach edge $edges {
        set end [expr {$edge + $half}]
        set start [lindex [waves::crossings $t $y $start_level $direction $edge $end] 0]
        if {$start eq ""} {
            error "measure: no edge within $half s of the data edge at $edge"
        }
        set reached [lindex [waves::crossings $t $y $final $direction $start $end] 0]
        if {$reached ne ""} {set end $reached}
        # Track the furthest point reached along the edge and the largest step back from it.
        set furthest [expr {$sign * $start_level}]
        foreach ti $t yi $y {
            if {$ti <= $start} continue
            if {$ti >= $end} break
            set along [expr {$sign * $yi}]
            if {$along > $furthest} {
                set furthest $along
            } elseif {$furthest - $along > $worst} {
                set worst [expr {$furthest - $along}]
            }
        }
    }
    return $worst
}

# SQUARE-WAVE EXTINCTION RATIO
# The ratio of the plateau levels that measure::square takes, in dB.
proc measure::square_ratio_db {t y from to} {
    set wave [square $t $y $from $to]
    return [ratio_db [dict get $wave high] [dict get $wave low]]
}
