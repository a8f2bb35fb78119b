package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib wake.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# First-order approach to final from zero after from, sampled every step.
proc approach {final tau from to step} {
    set y {}
    foreach ti [times $to $step] {
        lappend y [expr {$ti < $from ? 0.0 : $final * (1.0 - exp(-($ti - $from) / $tau))}]
    }
    return $y
}

proc times {to step} {
    set t {}
    set count [expr {round($to / $step)}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend t [expr {$k == $count ? $to : $k * $step}]
    }
    return $t
}

# A laser current with its data: rising data edges every 10 ns from 0, the laser 0.5 ns behind
# with 0.2 ns edges between 2 and 10 mA. The first rise starts from 0 mA and takes first_rise to
# reach first_level, where it stays until the first fall.
proc laser {first_rise first_level} {
    set t {0.0 0.5e-9}
    set y {0.0 0.0}
    lappend t [expr {0.5e-9 + $first_rise}] 5.5e-9 5.7e-9
    lappend y $first_level $first_level 2.0
    for {set k 1} {$k < 14} {incr k} {
        set start [expr {$k * 10e-9}]
        foreach offset {0.5e-9 0.7e-9 5.5e-9 5.7e-9} level {2.0 10.0 10.0 2.0} {
            lappend t [expr {$start + $offset}]
            lappend y $level
        }
    }
    set falls {}
    for {set k 0} {$k < 14} {incr k} {
        lappend falls [expr {$k * 10e-9 + 5e-9}]
    }
    return [list $t $y $falls]
}

# MAGNITUDES
test magnitudes-known {a sink and a source column become positive currents} -body {
    set data [dict create time {0.0 1e-6} {@m.x1[id]} {-2e-5 -3e-5} {@m.x2[id]} {4e-5 5e-5}]
    set data [wake::magnitudes $data {sink @m.X1[id] source @m.x2[id]}]
    list [dict get $data sink] [dict get $data source]
} -result {{2e-5 3e-5} {4e-5 5e-5}}

test magnitudes-missing {a current missing from the record fails} -body {
    wake::magnitudes [dict create time {0.0 1e-6}] {gone @m.x9[id]}
} -returnCodes error -match glob -result {*no column @m.x9*}

test magnitudes-none {an empty list of currents fails} -body {
    wake::magnitudes [dict create time {0.0 1e-6}] {}
} -returnCodes error -match glob -result {*no currents*}

# FINAL VALUES
test means-known {window means of a ramp and a constant} -body {
    set t {0.0 1e-6 2e-6}
    set data [dict create time $t ramp {0.0 1e-5 2e-5} flat {3e-5 3e-5 3e-5}]
    set means [wake::window_means $t $data {ramp flat} 1e-6 2e-6]
    list [near [dict get $means ramp] 1.5e-5 1e-12] [near [dict get $means flat] 3e-5 1e-12]
} -result {1 1}

test means-missing {a current missing from the record fails} -body {
    set t {0.0 1e-6}
    wake::window_means $t [dict create time $t] {gone} 0.0 1e-6
} -returnCodes error -match glob -result {*no vector gone*}

test means-empty {a window of no length fails} -body {
    set t {0.0 1e-6}
    wake::window_means $t [dict create time $t flat {1.0 1.0}] {flat} 1e-6 1e-6
} -returnCodes error -match glob -result {*empty window*}

# SETTLING
# A first-order approach enters 2% at tau ln 50 after it starts.
test settle-known {two approaches, 0.5 and 1 us} -body {
    set t [times 6e-6 5e-9]
    set data [dict create time $t fast [approach 2e-5 0.5e-6 0.2e-6 6e-6 5e-9] slow [approach 1e-4 1e-6 0.2e-6 6e-6 5e-9]]
    set delays [wake::settle_delays $t $data {fast 2e-5 slow 1e-4} 0.2e-6 6e-6]
    list [near [dict get $delays fast] [expr {0.5e-6 * log(50)}] 5e-9] \
        [near [dict get $delays slow] [expr {1e-6 * log(50)}] 5e-9]
} -result {1 1}

test settle-slowest-first {the slowest current listed first} -body {
    wake::slowest {slow 3.9e-6 fast 1.9e-6}
} -result {slow 3.9e-6}

test settle-slowest-last {the slowest current listed last} -body {
    wake::slowest {fast 1.9e-6 slow 3.9e-6}
} -result {slow 3.9e-6}

test settle-late {a current outside its band when the window closes fails} -body {
    set t [times 3e-6 5e-9]
    set data [dict create time $t slow [approach 1e-4 1e-6 0.2e-6 3e-6 5e-9]]
    wake::settle_delays $t $data {slow 1e-4} 0.2e-6 3e-6
} -returnCodes error -match glob -result {*slow is not within 2%*}

test settle-overshoot {a current that overshoots by 5% settles when it comes back} -body {
    set t {0.0 1e-6 2e-6 3e-6 4e-6}
    set data [dict create time $t over {0.0 1.05e-4 1.05e-4 1.0e-4 1.0e-4}]
    set delays [wake::settle_delays $t $data {over 1e-4} 0.0 4e-6]
    near [dict get $delays over] [expr {2e-6 + 0.6e-6}] 1e-12
} -result 1

test settle-no-final {a final value of zero fails} -body {
    set t {0.0 1e-6}
    wake::settle_delays $t [dict create time $t dead {0.0 0.0}] {dead 0.0} 0.0 1e-6
} -returnCodes error -match glob -result {*no positive final value*}

test settle-missing-column {a current missing from the record fails} -body {
    set t {0.0 1e-6}
    wake::settle_delays $t [dict create time $t] {gone 1e-5} 0.0 1e-6
} -returnCodes error -match glob -result {*no vector gone*}

# BURST-ON
# The first rise reaches 9 mA, 90% of 10 mA, 0.9 ns after it starts at 0.5 ns.
test burst-on-known {turn-on on the first high phase} -body {
    lassign [laser 1e-9 10.0] t y falls
    set result [measure::burst_on $t $y 0.0 $falls 10.0]
    list [near [dict get $result on] 1.4e-9 1e-13] [dict get $result phase]
} -result {1 0}

test burst-on-short {a first phase that stays under 90% moves the turn-on to the second} -body {
    lassign [laser 1e-9 8.0] t y falls
    set result [measure::burst_on $t $y 0.0 $falls 10.0]
    list [near [dict get $result on] 10.675e-9 1e-13] [dict get $result phase]
} -result {1 1}

# The first falling edge 30 ps ahead of the settled ones still closes the first phase.
test burst-on-early-edge {a first edge faster than the settled delay keeps the first phase} -body {
    lassign [laser 1e-9 10.0] t y falls
    set t [lreplace $t 4 5 5.47e-9 5.67e-9]
    set result [measure::burst_on $t $y 0.0 $falls 10.0]
    list [near [dict get $result on] 1.4e-9 1e-13] [dict get $result phase]
} -result {1 0}

test burst-on-few-edges {fewer than ten falling data edges fail} -body {
    lassign [laser 1e-9 10.0] t y falls
    measure::burst_on $t $y 0.0 [lrange $falls 0 8] 10.0
} -returnCodes error -match glob -result {*need ten*}

cleanupTests
