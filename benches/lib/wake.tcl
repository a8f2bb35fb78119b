source [file join [file dirname [info script]] measure.tcl]

namespace eval wake {}

# OPERATING-POINT RECORD
# wrdata of an operating point writes the names and one row of values, the scale first.
proc wake::read_finals {path} {
    if {![file readable $path]} {
        error "wake: no operating-point record $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != 2} {
        error "wake: $path holds [llength $lines] lines, expected names and one row"
    }
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    set values [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $names] < 2 || [llength $names] != [llength $values]} {
        error "wake: $path has [llength $names] names and [llength $values] values"
    }
    set finals [dict create]
    foreach name [lrange $names 1 end] value [lrange $values 1 end] {
        if {![string is double -strict $value]} {
            error "wake: $path value of $name is not a number: $value"
        }
        dict set finals $name $value
    }
    return $finals
}

# SETTLING
# Each current must enter the band of its final value and stay there until the window closes.
# The result holds each current's delay from the window's start; a current outside its band
# when the window closes is an error, so that a wake cut short can never read as settled.
proc wake::settle_delays {t data finals from to {band 0.02}} {
    if {![dict size $finals]} {
        error "wake: no final values"
    }
    set delays [dict create]
    dict for {name final} $finals {
        if {![string is double -strict $final] || $final <= 0} {
            error "wake: $name has no positive final value ($final)"
        }
        set low [expr {(1.0 - $band) * $final}]
        set high [expr {(1.0 + $band) * $final}]
        set settled [waves::settle_time $t [waves::column $data $name] $low $high $from $to]
        if {$settled eq ""} {
            error [format "wake: %s is not within %g%% of %.4g at %.4g s" $name [expr {100 * $band}] $final $to]
        }
        dict set delays $name [expr {$settled - $from}]
    }
    return $delays
}

proc wake::slowest {delays} {
    set worst ""
    dict for {name delay} $delays {
        if {$worst eq "" || $delay > [lindex $worst 1]} {
            set worst [list $name $delay]
        }
    }
    if {$worst eq ""} {
        error "wake: no settling delays"
    }
    return $worst
}
