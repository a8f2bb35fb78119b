package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib offset.tcl]

# BISECTION
proc flips_at_103 {x} {expr {$x >= 103.0 ? 1 : 0}}
proc flips_at_91 {x} {expr {$x >= 91.0 ? 1 : 0}}
proc flips_at_100_8 {x} {expr {$x >= 100.8 ? 1 : 0}}
proc never_flips {x} {return 0}
proc always_high {x} {return 1}

test bisect-above {flip point above the middle} -body {
    expr {abs([offset::bisect flips_at_103 80.0 120.0 12] - 103.0) < 0.02}
} -result 1

test bisect-below {flip point below the middle} -body {
    expr {abs([offset::bisect flips_at_91 80.0 120.0 12] - 91.0) < 0.02}
} -result 1

test bisect-no-flip {a decision that never flips is an error} -body {
    offset::bisect never_flips 80.0 120.0 4
} -returnCodes error -match glob -result {*still low*}

test bisect-wrong-sign {a decision already high at the bottom is an error} -body {
    offset::bisect always_high 80.0 120.0 4
} -returnCodes error -match glob -result {*already high*}

# ESTIMATE-GUIDED SEARCH
# Decisions flip at ::flip, and the estimates cross zero at ::zero, which may differ from it.
set decisions 0
proc linear {x} {
    incr ::decisions
    list [expr {$x >= $::flip ? 1 : 0}] [expr {0.07 * ($x - $::zero)}]
}
proc saturating {x} {
    incr ::decisions
    list [expr {$x >= $::flip ? 1 : 0}] [expr {0.9 * tanh(($x - $::zero) / 12.0)}]
}
proc logarithmic {x} {
    incr ::decisions
    list [expr {$x >= $::flip ? 1 : 0}] [expr {0.6 * log($x / $::zero)}]
}
proc bisected {decide low high steps} {
    proc ::decision_only {x} "lindex \[$decide \$x\] 0"
    offset::bisect decision_only $low $high $steps
}

# Flip and zero pairs on which the search and bisection return different results.
proc differences {decide low high steps pairs args} {
    set found {}
    foreach {flip zero} $pairs {
        set ::flip $flip
        set ::zero $zero
        set searched [offset::search $decide $low $high $steps {*}$args]
        if {$searched != [bisected $decide $low $high $steps]} {
            lappend found $flip $zero
        }
    }
    return $found
}

test grid-known {grid points of a 10-step grid over 80 to 120} -body {
    lmap index {0 1 512 1023 1024} {offset::grid_value 80.0 120.0 10 $index}
} -result {80.0 80.0390625 100.0 119.9609375 120.0}

test search-above {flip point above the middle} -body {
    set flip 103.0
    set zero 103.0
    expr {abs([offset::search linear 80.0 120.0 12] - 103.0) < 0.02}
} -result 1

test search-below {flip point below the middle} -body {
    set flip 91.0
    set zero 91.0
    expr {abs([offset::search linear 80.0 120.0 12] - 91.0) < 0.02}
} -result 1

test search-linear {same result as bisection with a linear estimate} -body {
    differences linear 80.0 120.0 10 {83.3 83.3 97.11 97.11 100.02 100.02 100.8 100.8 111.7 111.7}
} -result {}

test search-offset {same result as bisection with the estimate's zero away from the flip} -body {
    differences linear 80.0 120.0 10 {
        100.8 100.5 100.8 100.79 100.8 100.81 100.8 101.1 97.3 95.0 97.3 99.6 113.2 112.0
    }
} -result {}

test search-nonlinear {same result as bisection with saturating and logarithmic estimates} -body {
    concat [differences saturating 80.0 120.0 10 {86.0 86.0 100.8 100.7 104.4 104.6}] \
        [differences logarithmic 6.0 16.0 9 {7.1 7.1 9.84 9.83 9.84 9.85 10.3 10.2 15.2 15.3} 10.0 0.001]
} -result {}

test search-ends {same result as bisection with the flip in the end cells} -body {
    differences linear 80.0 120.0 10 {80.01 80.01 80.01 81.0 119.99 119.99 119.99 118.5}
} -result {}

test search-grid {same result as bisection on a grid that is not exact in binary} -body {
    differences linear 0.1 0.7 7 {0.1001 0.1001 0.2345 0.24 0.5 0.49 0.6999 0.6999}
} -result {}

test search-poor-estimate {a falling estimate still gives the bisection result} -body {
    proc falling {x} {list [expr {$x >= $::flip ? 1 : 0}] [expr {-$x}]}
    differences falling 80.0 120.0 10 {80.01 0 99.3 0 119.99 0}
} -result {}

test search-fewer {a linear estimate needs at most five decisions where bisection needs twelve} -body {
    set counts {}
    foreach flip {88.8 99.1 100.8 102.3 117.0} {
        set zero $flip
        set decisions 0
        offset::search linear 80.0 120.0 10
        lappend counts $decisions
    }
    expr {[tcl::mathfunc::max {*}$counts] <= 5}
} -result 1

test search-ends-untouched {a flip inside the range decides neither end} -body {
    proc inside_only {x} {
        if {$x == 80.0 || $x == 120.0} {
            error "decided an end"
        }
        linear $x
    }
    set flip 100.8
    set zero 100.7
    expr {[offset::search inside_only 80.0 120.0 10] == [offset::bisect flips_at_100_8 80.0 120.0 10]}
} -result 1

test search-below-range {a flip below the range is an error} -body {
    set flip 75.0
    set zero 75.0
    offset::search linear 80.0 120.0 10
} -returnCodes error -match glob -result {*already high at 80.0*}

test search-above-range {a flip above the range is an error} -body {
    set flip 125.0
    set zero 125.0
    offset::search linear 80.0 120.0 10
} -returnCodes error -match glob -result {*still low at 120.0*}

test search-garbled {an estimate that is not a number is an error} -body {
    proc garbled {x} {list 1 failed}
    offset::search garbled 80.0 120.0 10
} -returnCodes error -match glob -result {*not a decision and an estimate*}

test search-missing {a decision without an estimate is an error} -body {
    proc missing {x} {return 1}
    offset::search missing 80.0 120.0 10
} -returnCodes error -match glob -result {*not a decision and an estimate*}

test search-not-finite {an estimate of NaN is an error} -body {
    proc not_finite {x} {list 0 NaN}
    offset::search not_finite 80.0 120.0 10
} -returnCodes error -match glob -result {*not a decision and an estimate*}

test threshold-known {halfway between the nearest estimates of each decision} -body {
    offset::threshold {{0 -0.010} {0 -0.002} {1 0.003} {1 0.030}}
} -result 0.0005

test threshold-one-sided {decisions of one sign give no threshold} -body {
    offset::threshold {{0 -0.010} {0 -0.002}}
} -returnCodes error -match glob -result {*both signs*}

# CHAIN READING
test reading-known {a high decision and the integrator's differential output} -body {
    lassign [offset::reading "cmp_v = 1.79\nintp_v = 0.98\nintn_v = 0.99\n" 1.8] decision estimate
    list $decision [format %.4f $estimate]
} -result {1 -0.0100}

test reading-missing {a reply without the negative integrator output is an error} -body {
    offset::reading "cmp_v = 1.79\nintp_v = 0.98\n" 1.8
} -returnCodes error -match glob -result {*intn_v*found 0*}

test reading-garbled {a failed integrator measure is an error} -body {
    offset::reading "cmp_v = 0.01\nintp_v = failed\nintn_v = 0.99\n" 1.8
} -returnCodes error -match glob -result {*intp_v is not a number*}

# NGSPICE PIPE
set pipe_folder [makeDirectory pipe]
set pipe_deck [offset::compose "pipe test" [offset::read_file [file join [file dirname [info script]] cases pipe_rc.spice]]]

test pipe-analyses {two analyses in one pipe follow the altered offset} -body {
    set pipe [offset::open_pipe $pipe_folder rc $pipe_deck]
    set values {}
    foreach level {1 2} {
        set reply [offset::ask $pipe "alter voffset dc=$level\ntran 10p 10n\nmeas tran out_v FIND v(out) AT=5n\ndestroy all"]
        lappend values [format %.4f [offset::figure $reply out_v]]
    }
    offset::close_pipe $pipe
    return $values
} -result {1.9817 2.9817}

test pipe-error {a command that ngspice rejects is an error} -body {
    set pipe [offset::open_pipe $pipe_folder rc $pipe_deck]
    try {
        offset::ask $pipe "no_such_analysis 1n"
    } finally {
        offset::close_pipe $pipe
    }
} -returnCodes error -match glob -result {*no such command*}

test pipe-ended {a pipe whose ngspice quits is an error} -body {
    set pipe [offset::open_pipe $pipe_folder rc $pipe_deck]
    offset::ask $pipe quit
} -returnCodes error -match glob -result {*ended before replying*}

# NEARER-CODE RULE
test nearer-lower {target nearer the lower code} -body {
    offset::nearer_code_residual {1.85 1.90 1.95 2.00} 1.91
} -result -0.010000000000000009

test nearer-upper {target nearer the upper code} -body {
    offset::nearer_code_residual {1.85 1.90 1.95 2.00} 1.94
} -result 0.010000000000000009

test nearer-outside {a target beyond full scale is an error} -body {
    offset::nearer_code_residual {1.85 1.90} 2.5
} -returnCodes error -match glob -result {*outside*}

test nearer-not-monotonic {falling code currents are an error} -body {
    offset::nearer_code_residual {1.85 1.80 1.95} 1.9
} -returnCodes error -match glob -result {*not rising*}

# LEVELS
test levels-ten {a mean of 100 at a ratio of 10 is 181.8 and 18.18} -body {
    lassign [offset::levels 100.0 10.0] high low
    list [expr {abs($high - 181.818) < 0.001}] [expr {abs($low - 18.1818) < 0.001}]
} -result {1 1}

test levels-mean {the levels average to the mean at any ratio} -body {
    lassign [offset::levels 97.0 7.3] high low
    expr {abs(0.5 * ($high + $low) - 97.0) < 1e-9}
} -result 1

test levels-bad-ratio {a ratio of zero is an error} -body {
    offset::levels 100.0 0.0
} -returnCodes error -match glob -result {*not positive*}

# LASER MODEL
test lock-bias-25 {lock bias at 25 C is 1.91 mA} -body {
    expr {abs([offset::lock_bias_ma 25] - 1.909) < 0.001}
} -result 1

test lock-bias-85 {lock bias at 85 C is 2.47 mA} -body {
    expr {abs([offset::lock_bias_ma 85] - 2.47) < 0.005}
} -result 1

test lock-bias-cold {lock bias at -40 C is 1.58 mA} -body {
    expr {abs([offset::lock_bias_ma -40] - 1.58) < 0.005}
} -result 1

# PARSING
test figure-found {a measure line is read} -body {
    offset::figure "x\ncmp_v               =  1.790000e+00\n" cmp_v
} -result 1.790000e+00

test figure-missing {a missing figure is an error} -body {
    offset::figure "nothing here\n" cmp_v
} -returnCodes error -match glob -result {*found 0*}

test figure-twice {a figure printed twice is an error} -body {
    offset::figure "cmp_v = 1\ncmp_v = 2\n" cmp_v
} -returnCodes error -match glob -result {*found 2*}

test figure-garbled {a non-numeric figure is an error} -body {
    offset::figure "cmp_v = failed\n" cmp_v
} -returnCodes error -match glob -result {*not a number*}

test decision-high {a high comparator output is a positive error} -body {
    offset::decision "cmp_v = 1.75\n" 1.8
} -result 1

test decision-low {a low comparator output is a negative error} -body {
    offset::decision "cmp_v = 0.02\n" 1.8
} -result 0

test decision-middle {a comparator output near mid-rail is an error} -body {
    offset::decision "cmp_v = 0.9\n" 1.8
} -returnCodes error -match glob -result {*neither*}

# TIA TRANSRESISTANCE
test transresistance-known {10 uA moving TOUT from 1 mV to -49 mV is 5 kohm} -body {
    format %.1f [offset::transresistance "tout_zero_v = 0.001\ntout_input_v = -0.049"]
} -result 5000.0

test transresistance-sign {an output that rises with the input gives a negative figure} -body {
    format %.1f [offset::transresistance "tout_zero_v = -0.049\ntout_input_v = 0.001"]
} -result -5000.0

test transresistance-missing {an output without its second point is an error} -body {
    offset::transresistance "tout_zero_v = 0.001"
} -returnCodes error -match glob -result {*tout_input_v*}

cleanupTests
