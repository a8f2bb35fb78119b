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
