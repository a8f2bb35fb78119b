source [file join [file dirname [info script]] measure.tcl]

namespace eval wake {}

# MAGNITUDES
# Adds each named current to the record as the magnitude of its column, so that sinks and
# sources compare alike.
proc wake::magnitudes {data columns} {
    if {![dict size $columns]} {
        error "wake: no currents named"
    }
    dict for {name column} $columns {
        set column [string tolower $column]
        if {![dict exists $data $column]} {
            error "wake: the record has no column $column"
        }
        set values {}
        foreach value [dict get $data $column] {
            lappend values [expr {abs($value)}]
        }
        dict set data $name $values
    }
    return $data
}

# FINAL VALUES
# Trapezoidal mean of each named column over [from, to], as a dict.
proc wake::window_means {t data names from to} {
    if {![llength $names]} {
        error "wake: no currents named"
    }
    set means [dict create]
    foreach name $names {
        dict set means $name [waves::mean $t [waves::column $data $name] $from $to]
    }
    return $means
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
