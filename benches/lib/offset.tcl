namespace eval offset {}

proc offset::read_file {path} {
    if {![file readable $path]} {
        error "offset: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc offset::compose {title args} {
    return "$title\n[join $args \n]\n.end\n"
}

# Runs one deck in batch mode and returns its output. A run that fails or prints an error is an error.
proc offset::run_ngspice {folder name deck} {
    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "offset: ngspice failed on $path\n$output"
    }
    set log [open [file join $folder $name.log] w]
    puts $log $output
    close $log
    if {[regexp -line {^(Error|.*[Ff]atal).*$} $output line]} {
        error "offset: $path reported: $line"
    }
    return $output
}

# NGSPICE PIPE
# One ngspice in pipe mode keeps its deck loaded across analyses. Each reply ends at an echoed
# marker, and the whole conversation goes to the log.
proc offset::open_pipe {folder name deck} {
    variable logs
    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set pipe [open |[list ngspice -p $path 2>@1] r+]
    fconfigure $pipe -buffering line
    set logs($pipe) [open [file join $folder $name.log] w]
    ask $pipe {}
    return $pipe
}

# Sends commands and returns the reply. A reply that reports an error is an error.
proc offset::ask {pipe commands} {
    variable logs
    set marker "@@ end of reply @@"
    puts $pipe "$commands\necho $marker"
    set reply {}
    while {[gets $pipe line] >= 0} {
        if {$line eq $marker} {
            puts -nonewline $logs($pipe) $reply
            flush $logs($pipe)
            if {[regexp -line {^(Error|.*[Ff]atal|.*no such command|.*simulation\(s\) aborted|.*[Tt]imestep too small).*$} \
                    $reply found]} {
                error "offset: ngspice reported: $found"
            }
            return $reply
        }
        append reply $line\n
    }
    puts -nonewline $logs($pipe) $reply
    close $logs($pipe)
    unset logs($pipe)
    catch {close $pipe}
    error "offset: ngspice ended before replying\n$reply"
}

# Closing the pipe's write side ends ngspice, which would ask before a quit command with unsaved plots.
proc offset::close_pipe {pipe} {
    variable logs
    chan close $pipe write
    puts -nonewline $logs($pipe) [read $pipe]
    close $logs($pipe)
    unset logs($pipe)
    if {[catch {close $pipe} message]} {
        error "offset: ngspice failed at the end of the pipe: $message"
    }
}

# The value of a 'name = number' line, which must appear exactly once.
proc offset::figure {output name} {
    set matches [regexp -all -inline -line "^[string map {( \\( ) \\)} $name]\\s*=\\s*(\\S+)" $output]
    if {[llength $matches] != 2} {
        error "offset: expected one line '$name = number', found [expr {[llength $matches] / 2}]"
    }
    set value [lindex $matches 1]
    if {![string is double -strict $value]} {
        error "offset: $name is not a number: $value"
    }
    return $value
}

# The TIA's transresistance in ohm from the printed output of benches/offset_dc.spice, whose
# input current steps by 10 uA between its two operating points.
proc offset::transresistance {output} {
    return [expr {([figure $output tout_zero_v] - [figure $output tout_input_v]) / 10e-6}]
}

# The comparator's decision, 1 for a positive error, from the printed output level.
proc offset::decision {output vdd} {
    set level [figure $output cmp_v]
    if {$level > 0.8 * $vdd} {return 1}
    if {$level < 0.2 * $vdd} {return 0}
    error "offset: comparator output $level V is neither high nor low"
}

# The decision and the integrator's differential output at the strobe, the search estimate.
proc offset::reading {output vdd} {
    return [list [decision $output $vdd] [expr {[figure $output intp_v] - [figure $output intn_v]}]]
}

# Bisection for the input at which decide flips from 0 (below) to 1 (above).
proc offset::bisect {decide low high steps} {
    if {[$decide $low] != 0} {
        error "offset: decision is already high at $low"
    }
    if {[$decide $high] != 1} {
        error "offset: decision is still low at $high"
    }
    for {set i 0} {$i < $steps} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[$decide $middle]} {set high $middle} else {set low $middle}
    }
    return [expr {0.5 * ($low + $high)}]
}

# ESTIMATE-GUIDED SEARCH
# The value of grid point index on the dyadic grid of offset::bisect, found by the same chain of
# midpoints, so that both searches put exactly the same numbers into a deck.
proc offset::grid_value {low high steps index} {
    if {$index == (1 << $steps)} {
        return $high
    }
    for {set level [expr {$steps - 1}]} {$level >= 0} {incr level -1} {
        set middle [expr {0.5 * ($low + $high)}]
        if {($index >> $level) & 1} {set low $middle} else {set high $middle}
    }
    return $low
}

# The flip point of offset::bisect from fewer decisions. decide returns the decision and a
# continuous estimate that rises through the target near the flip. Only the bracket of grid points
# [below decides 0, above decides 1] sets the result, so a poor estimate costs decisions but never
# moves the result. The ends of the range are decided only when the bracket reaches them.
proc offset::search {decide low high steps {start {}} {target 0.0}} {
    set count [expr {1 << $steps}]
    set below 0
    set above $count
    set points [dict create]
    while {$above - $below > 1} {
        set index [next_index $points $below $above $steps \
            [expr {$start eq {} ? {} : double($start - $low) / ($high - $low) * $count}] $target]
        lassign [search_decision $decide [grid_value $low $high $steps $index]] decision estimate
        dict set points $index [list $decision $estimate]
        if {$decision} {set above $index} else {set below $index}
    }

    if {$below == 0 && [lindex [search_decision $decide $low] 0] != 0} {
        error "offset: decision is already high at $low"
    }
    if {$above == $count && [lindex [search_decision $decide $high] 0] != 1} {
        error "offset: decision is still low at $high"
    }
    return [expr {0.5 * ([grid_value $low $high $steps $below] + [grid_value $low $high $steps $above])}]
}

proc offset::search_decision {decide value} {
    set result [$decide $value]
    lassign $result decision estimate
    if {[llength $result] != 2 || $decision ni {0 1} || ![string is double -strict $estimate]
            || [regexp -nocase {inf|nan} $estimate]} {
        error "offset: decision at $value is not a decision and an estimate: $result"
    }
    return $result
}

# The next grid index strictly inside the bracket.
proc offset::next_index {points below above steps start target} {
    set count [expr {1 << $steps}]
    set middle [expr {($below + $above) / 2}]
    if {[dict size $points] == 0} {
        if {$start eq {}} {
            return $middle
        }
        return [clamp_index $start $below $above]
    }
    if {$above - $below == 2} {
        return $middle
    }

    # After as many decisions as bisection would take, a poor estimate gives way to bisection.
    if {[dict size $points] >= $steps} {
        return $middle
    }

    # THRESHOLD
    # The comparator flips where the estimate crosses its own threshold, which lies between the
    # estimates at the two ends of the bracket. A target outside them is mirrored inward, so the
    # steps grow until the far side is found.
    set threshold $target
    set floor [expr {[dict exists $points $below] ? [lindex [dict get $points $below] 1] : {}}]
    set ceiling [expr {[dict exists $points $above] ? [lindex [dict get $points $above] 1] : {}}]
    if {$floor ne {} && $ceiling ne {} && $floor >= $ceiling} {
        set threshold [expr {0.5 * ($floor + $ceiling)}]
    } elseif {$floor ne {} && $threshold <= $floor} {
        set threshold [expr {2.0 * $floor - $threshold}]
        if {$ceiling ne {}} {
            set threshold [expr {min($threshold, 0.5 * ($floor + $ceiling))}]
        }
    } elseif {$ceiling ne {} && $threshold >= $ceiling} {
        set threshold [expr {2.0 * $ceiling - $threshold}]
        if {$floor ne {}} {
            set threshold [expr {max($threshold, 0.5 * ($floor + $ceiling))}]
        }
    }

    # FIRST STEP
    # One point gives no slope, so the second goes a sixteenth of the range toward the flip.
    if {[dict size $points] == 1} {
        set index [lindex [dict keys $points] 0]
        set step [expr {max(1, $count / 16)}]
        if {[lindex [dict get $points $index] 0]} {
            return [clamp_index [expr {$index - $step}] $below $above]
        }
        return [clamp_index [expr {$index + $step}] $below $above]
    }

    # SECANT
    # Through the two points whose estimates are nearest the threshold.
    set nearest [lsort -real -index 0 [lmap index [dict keys $points] {
        set estimate [lindex [dict get $points $index] 1]
        list [expr {abs($estimate - $threshold)}] $index $estimate
    }]]
    lassign [lindex $nearest 0] - index1 estimate1
    lassign [lindex $nearest 1] - index2 estimate2
    set slope [expr {($estimate2 - $estimate1) / double($index2 - $index1)}]
    if {!($slope > 0.0) || !($slope < Inf)} {
        return $middle
    }
    return [clamp_index [expr {$index1 + ($threshold - $estimate1) / $slope}] $below $above]
}

proc offset::clamp_index {position below above} {
    if {!($position > $below + 1)} {
        return [expr {$below + 1}]
    }
    if {!($position < $above - 1)} {
        return [expr {$above - 1}]
    }
    return [expr {int(round($position))}]
}

# The comparator's threshold on the estimate, halfway between the highest estimate that decided 0
# and the lowest that decided 1, from a list of decision and estimate pairs.
proc offset::threshold {points} {
    set zeros {}
    set ones {}
    foreach point $points {
        lassign $point decision estimate
        if {$decision} {lappend ones $estimate} else {lappend zeros $estimate}
    }
    if {![llength $zeros] || ![llength $ones]} {
        error "offset: a threshold needs decisions of both signs"
    }
    return [expr {0.5 * ([tcl::mathfunc::max {*}$zeros] + [tcl::mathfunc::min {*}$ones])}]
}

# Light levels in uA of a given mean and ratio, high first.
proc offset::levels {mean ratio} {
    if {$ratio <= 0} {
        error "offset: ratio $ratio is not positive"
    }
    set low [expr {2.0 * $mean / (1.0 + $ratio)}]
    return [list [expr {$ratio * $low}] $low]
}

# LASER MODEL
proc offset::threshold_ma {temperature} {
    set dt [expr {$temperature - 25.0}]
    return [expr {1.0 + 4.944e-3 * $dt + 2.872e-5 * $dt * $dt}]
}

proc offset::slope {temperature} {
    return [expr {0.8 * (1.0 - 0.0025 * ($temperature - 25.0))}]
}

# Bias current of the lock point: 0.7273 mW of low level above threshold.
proc offset::lock_bias_ma {temperature} {
    return [expr {[threshold_ma $temperature] + 0.72727 / [slope $temperature]}]
}

# NEARER-CODE RULE
# Of the two codes whose currents bracket the target, the nearer one; the signed residual in mA.
proc offset::nearer_code_residual {currents target} {
    set count [llength $currents]
    if {$count < 2} {
        error "offset: need at least two code currents"
    }
    for {set code 1} {$code < $count} {incr code} {
        set below [lindex $currents [expr {$code - 1}]]
        set above [lindex $currents $code]
        if {$above <= $below} {
            error "offset: code currents are not rising at code $code"
        }
        if {$below <= $target && $target <= $above} {
            set low_error [expr {$below - $target}]
            set high_error [expr {$above - $target}]
            return [expr {abs($low_error) <= abs($high_error) ? $low_error : $high_error}]
        }
    }
    error "offset: target $target mA lies outside the code range"
}
