package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib offset.tcl]

# BISECTION
proc flips_at_103 {x} {expr {$x >= 103.0 ? 1 : 0}}
proc flips_at_91 {x} {expr {$x >= 91.0 ? 1 : 0}}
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
