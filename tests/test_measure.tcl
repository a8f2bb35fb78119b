package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib measure.tcl]

# SYNTHETIC WAVES
# A trapezoid train: each entry of edges is {rise fall} in seconds, 0 to 100%, period 10 ns.
proc trapezoid {low high edges {period 10e-9}} {
    set t {}
    set y {}
    set start 0.0
    foreach pair $edges {
        lassign $pair rise fall
        lappend t $start [expr {$start + $rise}] [expr {$start + $period / 2}] [expr {$start + $period / 2 + $fall}]
        lappend y $low $high $high $low
        set start [expr {$start + $period}]
    }
    lappend t $start
    lappend y $low
    return [list $t $y]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# SQUARE WAVE
test square-levels {plateau levels of a 2 to 10 mA wave} -body {
    lassign [trapezoid 2 10 [lrepeat 4 {1e-9 0.5e-9}]] t y
    set wave [measure::square $t $y 0 40e-9]
    list [near [dict get $wave high] 10 1e-9] [near [dict get $wave low] 2 1e-9]
} -result {1 1}

test square-edges {20 to 80% of a 1 ns rise and a 0.5 ns fall} -body {
    lassign [trapezoid 2 10 [lrepeat 4 {1e-9 0.5e-9}]] t y
    set wave [measure::square $t $y 0 40e-9]
    list [near [dict get $wave rise] 0.6e-9 1e-13] [near [dict get $wave fall] 0.3e-9 1e-13]
} -result {1 1}

test square-worst-slow-first {worst rise with the slow edge first} -body {
    lassign [trapezoid 0 8 {{2e-9 1e-9} {1e-9 1e-9} {1e-9 1e-9} {1e-9 1e-9}}] t y
    set wave [measure::square $t $y 0 40e-9]
    near [dict get $wave rise] 1.2e-9 1e-13
} -result 1

test square-worst-slow-last {worst fall with the slow edge last} -body {
    lassign [trapezoid 0 8 {{1e-9 0.4e-9} {1e-9 0.4e-9} {1e-9 0.4e-9} {1e-9 2e-9}}] t y
    set wave [measure::square $t $y 0 39e-9]
    near [dict get $wave fall] 1.2e-9 1e-13
} -result 1

test square-widths {high and low widths at the midpoint} -body {
    lassign [trapezoid 0 8 [lrepeat 4 {1e-9 1e-9}]] t y
    set wave [measure::square $t $y 0 40e-9]
    list [near [dict get $wave high_width] 5e-9 1e-13] [near [dict get $wave low_width] 5e-9 1e-13]
} -result {1 1}

test square-flat {a flat record is an error} -body {
    measure::square {0 1e-9 2e-9} {1 1 1} 0 2e-9
} -returnCodes error -match glob -result {*flat*}

# TURN-ON AND TURN-OFF
test turn-on-overshoot {settling into 10% after an overshoot} -body {
    # 0 at 1 ns, 12 at 2 ns, back to 10 at 3 ns: leaves the band above 11 and re-enters at 2.5 ns
    set t {0 1e-9 2e-9 3e-9 6e-9}
    set y {0 0 12 10 10}
    near [measure::turn_on $t $y 0.5e-9 6e-9 10] 2.0e-9 1e-13
} -result 1

test turn-on-late {no settling inside the window gives an empty answer} -body {
    measure::turn_on {0 1e-9 5e-9 6e-9} {0 0 5 10} 0 5e-9 10
} -result {}

test turn-off-decay {last crossing of 20 uA after the enable edge} -body {
    # 8 mA falling linearly to 0 over 8 ns from 1 ns: 0.020 mA is crossed at 8.98 ns
    set t {0 1e-9 9e-9 12e-9}
    set y {8 8 0 0}
    near [measure::turn_off $t $y 0.5e-9 0.020] [expr {8.98e-9 - 0.5e-9}] 1e-13
} -result 1

test turn-off-stuck {current still above the limit at the end is an error} -body {
    measure::turn_off {0 1e-9 2e-9} {8 4 1} 0 0.020
} -returnCodes error -match glob -result {*still*}

# AVERAGES
test mean-triangle {mean of a ramp over part of its length} -body {
    near [waves::mean {0 1 2} {0 1 2} 0.5 1.5] 1.0 1e-12
} -result 1

# CODES AND RATIOS
test code-at {a code read from six bit waveforms} -body {
    set t {0 1e-9 2e-9}
    set bits [list {0 1.8 1.8} {0 0 0} {1.8 1.8 0} {0 0 0} {0 1.8 1.8} {1.8 1.8 1.8}]
    list [measure::code_at $t $bits 0.9 0] [measure::code_at $t $bits 0.9 1e-9] [measure::code_at $t $bits 0.9 2e-9]
} -result {36 53 49}

test ratio-ten {a ratio of ten is 10 dB} -body {
    expr {abs([measure::ratio_db 181.8 18.18] - 10.0) < 1e-9}
} -result 1

test ratio-swapped {levels given low first read as a negative ratio} -body {
    expr {abs([measure::ratio_db 18.18 181.8] + 10.0) < 1e-9}
} -result 1

test ratio-zero {a zero level is an error} -body {
    measure::ratio_db 1.0 0.0
} -returnCodes error -match glob -result {*no ratio*}

# SETTLING
test settle-ramp {settling of a ramp into a 2% band} -body {
    # 0 to 10 over 0 to 1 us, flat after: enters [9.8, 10.2] at 0.98 us
    expr {abs([waves::settle_time {0 1e-6 5e-6} {0 10 10} 9.8 10.2 0 5e-6] - 0.98e-6) < 1e-12}
} -result 1

test settle-ringing {the last entry into the band counts} -body {
    # overshoots to 11 at 1 us, back inside at 1.8 us
    expr {abs([waves::settle_time {0 1e-6 2e-6 5e-6} {0 11 10 10} 9.8 10.2 0 5e-6] - 1.8e-6) < 1e-12}
} -result 1

test settle-never {a signal outside the band at the end gives an empty answer} -body {
    waves::settle_time {0 1e-6 2e-6} {0 5 8} 9.8 10.2 0 2e-6
} -result {}

# READING
test read-small {a three-sample record keeps its names and values} -body {
    set data [waves::read [file join [file dirname [info script]] cases small.dat]]
    list [waves::column $data V(OUT)] [waves::column $data i(vdd)] [dict keys $data]
} -result {{0 0.9 1.8} {1e-3 1e-3 2e-3} {time v(out) i(vdd)}}

test record-folder {a bench record is read from the folder given} -body {
    set data [waves::bench_record small.dat [list [file join [file dirname [info script]] cases]]]
    waves::difference $data v(out) i(vdd)
} -result {-0.001 0.899 1.798}

test record-no-folder {no folder and no SIGNOFF_DIR is an error} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    waves::bench_record small.dat {}
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_DIR*}

# BAD INPUT
test read-missing {a missing file is an error} -body {
    waves::read [file join [temporaryDirectory] no_such_file.dat]
} -returnCodes error -match glob -result {*no waveform file*}

test read-garbled {a non-numeric field is an error} -body {
    waves::read [file join [file dirname [info script]] cases garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test read-short {a record of one sample is an error} -body {
    waves::read [file join [file dirname [info script]] cases one_sample.dat]
} -returnCodes error -match glob -result {*fewer than two*}

test column-missing {asking for an absent vector is an error} -body {
    waves::column [dict create time {0 1}] v(out)
} -returnCodes error -match glob -result {*no vector*}

# DATA RATES
# reversal.dat: data rises at 10 and 20 ns and falls at 5, 15 and 25 ns. The laser runs from 2 to
# 10 mA, crosses 6 mA 0.4 ns after a rising data edge and 0.8 ns after a falling one. Its edge
# after 15 ns falls to 5.5 mA, comes back to 6.2 mA and crosses 6 mA three times.
proc reversal_record {} {
    set data [waves::read [file join [file dirname [info script]] cases reversal.dat]]
    set t [waves::column $data time]
    set difference [waves::difference $data v(dp) v(dn)]
    return [list $t [waves::column $data v(ild)] \
        [waves::crossings $t $difference 0 rise] [waves::crossings $t $difference 0 fall]]
}

# A piecewise-linear wave from {time value} pairs.
proc corners {points} {
    set t {}
    set y {}
    foreach point $points {
        lassign $point ti yi
        lappend t $ti
        lappend y $yi
    }
    return [list $t $y]
}

proc rounded {values} {
    lmap value $values {format %.4f [expr {$value * 1e9}]}
}

test half-period {half the spacing of rising data edges} -body {
    near [measure::half_period {1e-9 11e-9 21e-9 31e-9}] 5e-9 1e-15
} -result 1

test half-period-one-edge {one edge gives no period} -body {
    measure::half_period {1e-9}
} -returnCodes error -match glob -result {*fewer than two*}

test delays-record-edges {data edges of the record} -body {
    lassign [reversal_record] t laser rises falls
    list [rounded $rises] [rounded $falls]
} -result {{10.0000 20.0000} {5.0000 15.0000 25.0000}}

test delays-rise {rising delay 0.4 ns} -body {
    lassign [reversal_record] t laser rises falls
    set result [measure::edge_delays $t $laser $rises 5e-9 6.0 rise]
    list [rounded [dict get $result delays]] [dict get $result ambiguous]
} -result {{0.4000 0.4000} 0}

test delays-fall-last-crossing {falling delay 0.8 ns, the reversing edge taken at its last crossing} -body {
    lassign [reversal_record] t laser rises falls
    set result [measure::edge_delays $t $laser $falls 5e-9 6.0 fall]
    list [rounded [dict get $result delays]] [dict get $result ambiguous]
} -result {{0.8000 0.8190 0.8000} 1}

test delays-wrong-direction {rising edges searched for falling crossings find none} -body {
    lassign [reversal_record] t laser rises falls
    measure::edge_delays $t $laser $rises 0.5e-9 6.0 fall
} -returnCodes error -match glob -result {*no fall crossing*}

test delays-no-edges {no data edges is an error} -body {
    measure::edge_delays {0 1e-9} {2 10} {} 5e-9 6.0 rise
} -returnCodes error -match glob -result {*no data edges*}

test delays-bad-direction {an unknown direction is an error} -body {
    measure::edge_delays {0 1e-9} {2 10} {0} 5e-9 6.0 up
} -returnCodes error -match glob -result {*rise or fall*}

test delays-garbled {a garbled sample is an error} -body {
    measure::edge_delays {0 1e-9 2e-9} {2 oops 10} {0} 5e-9 6.0 rise
} -returnCodes error -match glob -result {*non-numeric*}

test reversal-record {0.7 mA back up on the falling edge, none on the rising edges} -body {
    lassign [reversal_record] t laser rises falls
    list [format %.4f [measure::edge_reversal $t $laser $falls 5e-9 10.0 2.0 fall]] \
        [format %.4f [measure::edge_reversal $t $laser $rises 5e-9 10.0 2.0 rise]]
} -result {0.7000 0.0000}

test reversal-worst-first {the larger of two rising reversals, larger first} -body {
    # 0.6 mA back at the first edge, 0.2 mA at the second
    lassign [corners {{0 2} {1e-9 2} {1.2e-9 7} {1.3e-9 6.4} {1.6e-9 10} {6e-9 10} {6.5e-9 2}
                      {11e-9 2} {11.2e-9 7} {11.3e-9 6.8} {11.6e-9 10} {16e-9 10} {16.5e-9 2} {20e-9 2}}] t y
    format %.4f [measure::edge_reversal $t $y {0.9e-9 10.9e-9} 5e-9 10.0 2.0 rise]
} -result 0.6000

test reversal-worst-last {the larger of two rising reversals, larger last} -body {
    lassign [corners {{0 2} {1e-9 2} {1.2e-9 7} {1.3e-9 6.8} {1.6e-9 10} {6e-9 10} {6.5e-9 2}
                      {11e-9 2} {11.2e-9 7} {11.3e-9 6.4} {11.6e-9 10} {16e-9 10} {16.5e-9 2} {20e-9 2}}] t y
    format %.4f [measure::edge_reversal $t $y {0.9e-9 10.9e-9} 5e-9 10.0 2.0 rise]
} -result 0.6000

test reversal-dip-before-edge {a dip below the low level ahead of the rise is not a reversal} -body {
    lassign [corners {{0 2} {1e-9 2} {1.1e-9 1.7} {1.3e-9 2} {1.7e-9 10} {6e-9 10}}] t y
    format %.4f [measure::edge_reversal $t $y {0.9e-9} 5e-9 10.0 2.0 rise]
} -result 0.0000

test reversal-undershoot {recovery from an undershoot below the low level is not a reversal} -body {
    lassign [corners {{0 10} {1e-9 10} {1.4e-9 1.5} {1.8e-9 2} {6e-9 2}}] t y
    format %.4f [measure::edge_reversal $t $y {0.9e-9} 5e-9 10.0 2.0 fall]
} -result 0.0000

test reversal-no-edge {a laser that does not move is an error} -body {
    measure::edge_reversal {0 1e-9 6e-9} {2 2 2} {0.5e-9} 5e-9 10.0 2.0 rise
} -returnCodes error -match glob -result {*no edge*}

test reversal-garbled {a garbled sample is an error} -body {
    measure::edge_reversal {0 1e-9 2e-9 6e-9} {2 10 oops 10} {0.5e-9} 5e-9 10.0 2.0 rise
} -returnCodes error -match glob -result {*non-numeric*}

test reversal-levels-swapped {a high level below the low level is an error} -body {
    measure::edge_reversal {0 1e-9 6e-9} {2 10 10} {0.5e-9} 5e-9 2.0 10.0 rise
} -returnCodes error -match glob -result {*not above*}

# SQUARE-WAVE EXTINCTION RATIO
test square-ratio-ten {plateaus of 20 and 2 give 10 dB} -body {
    lassign [trapezoid 2 20 [lrepeat 4 {1e-9 0.5e-9}]] t y
    near [measure::square_ratio_db $t $y 0 40e-9] 10.0 1e-9
} -result 1

test square-ratio-four {plateaus of 4 and 1 give 6.02 dB, whatever the edges} -body {
    lassign [trapezoid 1 4 {{0.5e-9 1e-9} {1e-9 0.5e-9} {0.5e-9 1e-9} {1e-9 0.5e-9}}] t y
    near [measure::square_ratio_db $t $y 0 40e-9] [expr {10.0 * log10(4.0)}] 1e-9
} -result 1

test square-ratio-tail {a tail in the third quarter of the low phase counts} -body {
    # low phase at 2, raised to 3 between 50 and 75% of it: the low level reads 3
    set t {}
    set y {}
    foreach start {0 10e-9 20e-9 30e-9} {
        lappend t $start [expr {$start + 0.1e-9}] [expr {$start + 5e-9}] [expr {$start + 5.1e-9}] \
            [expr {$start + 7.5e-9}] [expr {$start + 7.51e-9}] [expr {$start + 8.8e-9}] [expr {$start + 8.81e-9}]
        lappend y 2 20 20 2 2 3 3 2
    }
    lappend t 40e-9
    lappend y 2
    expr {abs([measure::square_ratio_db $t $y 0 40e-9] - 10.0 * log10(20.0 / 3.0)) < 0.05}
} -result 1

test square-ratio-zero-low {a low level at zero is an error} -body {
    lassign [trapezoid 0 20 [lrepeat 4 {1e-9 0.5e-9}]] t y
    measure::square_ratio_db $t $y 0 40e-9
} -returnCodes error -match glob -result {*no ratio*}

test square-ratio-one-period {a window of one period is an error} -body {
    lassign [trapezoid 2 20 [lrepeat 4 {1e-9 0.5e-9}]] t y
    measure::square_ratio_db $t $y 0 12e-9
} -returnCodes error -match glob -result {*fewer than two*}

test square-ratio-flat {a flat record is an error} -body {
    measure::square_ratio_db {0 1e-9 2e-9} {5 5 5} 0 2e-9
} -returnCodes error -match glob -result {*flat*}

# CALIBRATION WINDOW
# CAL from 30 to 270 ns with 1 ns edges; CLK rises every 40 ns from 20 ns, with 1 ns edges.
proc cal_record {cal_off} {
    set t {}
    for {set step 0} {$step <= 4000} {incr step} {lappend t [expr {$step * 0.1e-9}]}
    set calibrate [lmap x $t {expr {$x < 30e-9 ? 0.0 : $x < 31e-9 ? 1.8 * ($x - 30e-9) / 1e-9 :
        $x < $cal_off ? 1.8 : $x < $cal_off + 1e-9 ? 1.8 * (1.0 - ($x - $cal_off) / 1e-9) : 0.0}}]
    set clock [lmap x $t {
        set phase [expr {fmod($x + 20e-9, 40e-9)}]
        expr {$phase < 1e-9 ? 1.8 * $phase / 1e-9 : $phase < 20e-9 ? 1.8 :
              $phase < 21e-9 ? 1.8 * (1.0 - ($phase - 20e-9) / 1e-9) : 0.0}}]
    return [list $t $calibrate $clock]
}

test cal-window-known {CAL edges and the six CLK rising edges between them} -body {
    lassign [cal_record 270e-9] t calibrate clock
    lassign [measure::cal_window $t $calibrate $clock 0.9] cal_on cal_off rises
    list [near $cal_on 30.5e-9 1e-12] [near $cal_off 270.5e-9 1e-12] [llength $rises] \
        [near [lindex $rises 0] 60.5e-9 1e-12] [near [lindex $rises end] 260.5e-9 1e-12]
} -result {1 1 6 1 1}

test cal-window-no-fall {CAL that never falls is an error} -body {
    lassign [cal_record 1e-6] t calibrate clock
    measure::cal_window $t $calibrate $clock 0.9
} -returnCodes error -match glob -result {*does not fall*}

test cal-window-no-rise {a record without CAL is an error} -body {
    lassign [cal_record 270e-9] t calibrate clock
    measure::cal_window $t [lmap x $t {expr {0.0}}] $clock 0.9
} -returnCodes error -match glob -result {*does not rise*}

cleanupTests
