namespace eval waves {
    namespace export read column crossings mean value_at settle_time max_in min_in
}

# READING
# Records come from ngspice's wrdata with wr_singlescale and wr_vecnames set, so the first
# line holds the vector names.
proc waves::read {path} {
    if {![file readable $path]} {
        error "waves: no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "waves: $path holds fewer than two samples"
    }
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    set width [llength $names]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    for {set i 0} {$i < $width} {incr i} {
        set values($i) {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "waves: $path line $row has [llength $fields] fields, expected $width"
        }
        set i 0
        foreach field $fields {
            if {![string is double -strict $field] || ![regexp $number $field]} {
                error "waves: $path line $row field [expr {$i + 1}] is not a number: $field"
            }
            lappend values($i) $field
            incr i
        }
    }
    set columns {}
    for {set i 0} {$i < $width} {incr i} {
        lappend columns $values($i)
    }
    set time [lindex $columns 0]
    for {set i 1} {$i < [llength $time]} {incr i} {
        if {[lindex $time $i] < [lindex $time [expr {$i - 1}]]} {
            error "waves: $path time runs backwards at line [expr {$i + 2}]"
        }
    }
    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    return $data
}

# A bench's record in the run folder given on the command line, or in $SIGNOFF_DIR.
proc waves::bench_record {name arguments} {
    if {[llength $arguments]} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "waves: no run folder given and SIGNOFF_DIR is not set"
    }
    return [read [file join $folder $name]]
}

proc waves::difference {data first second} {
    return [lmap a [column $data $first] b [column $data $second] {expr {$a - $b}}]
}

proc waves::column {data name} {
    set key [string tolower $name]
    if {![dict exists $data $key]} {
        error "waves: no vector $name (have [dict keys $data])"
    }
    return [dict get $data $key]
}

# EDGES
# Times at which y crosses level, by linear interpolation. direction is rise, fall or both.
proc waves::crossings {t y level {direction both} {from -inf} {to inf}} {
    set result {}
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set t0 [lindex $t [expr {$i - 1}]]
        set t1 [lindex $t $i]
        if {$t1 < $from || $t0 > $to} continue
        set y0 [expr {[lindex $y [expr {$i - 1}]] - $level}]
        set y1 [expr {[lindex $y $i] - $level}]
        set rising [expr {$y0 < 0 && $y1 >= 0}]
        set falling [expr {$y0 > 0 && $y1 <= 0}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set tx [expr {$t0 + ($t1 - $t0) * $y0 / ($y0 - $y1)}]
            if {$tx >= $from && $tx <= $to} {
                lappend result $tx
            }
        }
    }
    return $result
}

# AVERAGES
proc waves::value_at {t y tx} {
    set n [llength $t]
    if {$tx < [lindex $t 0] || $tx > [lindex $t end]} {
        error "waves: time $tx lies outside the record"
    }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $t $middle] <= $tx} {set low $middle} else {set high $middle}
    }
    set t0 [lindex $t $low]
    set t1 [lindex $t $high]
    set y0 [lindex $y $low]
    set y1 [lindex $y $high]
    if {$t1 == $t0} {return $y1}
    return [expr {$y0 + ($y1 - $y0) * ($tx - $t0) / ($t1 - $t0)}]
}

# Trapezoidal mean of y over [from, to].
proc waves::mean {t y from to} {
    if {$to <= $from} {
        error "waves: empty window $from to $to"
    }
    set area 0.0
    set previous_t $from
    set previous_y [value_at $t $y $from]
    foreach ti $t yi $y {
        if {$ti <= $from} continue
        if {$ti >= $to} break
        set area [expr {$area + 0.5 * ($yi + $previous_y) * ($ti - $previous_t)}]
        set previous_t $ti
        set previous_y $yi
    }
    set end_y [value_at $t $y $to]
    set area [expr {$area + 0.5 * ($end_y + $previous_y) * ($to - $previous_t)}]
    return [expr {$area / ($to - $from)}]
}

proc waves::max_in {t y from to} {
    set best [value_at $t $y $from]
    foreach ti $t yi $y {
        if {$ti > $from && $ti < $to && $yi > $best} {set best $yi}
    }
    return [expr {max($best, [value_at $t $y $to])}]
}

proc waves::min_in {t y from to} {
    set best [value_at $t $y $from]
    foreach ti $t yi $y {
        if {$ti > $from && $ti < $to && $yi < $best} {set best $yi}
    }
    return [expr {min($best, [value_at $t $y $to])}]
}

# SETTLING
# The time after which y stays inside [low, high] up to the window's end, or "" when y is
# outside the band at the end of the window. A signal inside the band all along settles at from.
proc waves::settle_time {t y low high from to} {
    if {[value_at $t $y $to] < $low || [value_at $t $y $to] > $high} {
        return ""
    }
    set settled $from
    set previous_t $from
    set previous_y [value_at $t $y $from]
    foreach ti $t yi $y {
        if {$ti <= $from} continue
        if {$ti > $to} break
        set inside [expr {$yi >= $low && $yi <= $high}]
        set was_inside [expr {$previous_y >= $low && $previous_y <= $high}]
        if {$inside && !$was_inside} {
            set edge [expr {$previous_y < $low ? $low : $high}]
            set settled [expr {$previous_t + ($ti - $previous_t) * ($edge - $previous_y) / ($yi - $previous_y)}]
        }
        set previous_t $ti
        set previous_y $yi
    }
    return $settled
}
