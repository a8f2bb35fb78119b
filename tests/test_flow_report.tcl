package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. flow lib report.tcl]

proc case {name} {
    flow_report::read_file [file join [file dirname [info script]] cases $name]
}

# ROUTING
test drc-count {three violation records} -body {
    flow_report::drc_count [case flow_route_drc.rpt]
} -result 3

test drc-clean {an empty report is a clean route} -body {
    flow_report::drc_count ""
} -result 0

test drc-garbled {a line outside any record is an error} -body {
    flow_report::drc_count [case flow_route_drc_garbled.rpt]
} -returnCodes error -match glob -result {*garbled*}

test route-log-last {the last iteration's count} -body {
    flow_report::route_log_violations [case flow_route.log]
} -result 3

test route-log-none {a log without a count is an error} -body {
    flow_report::route_log_violations "\[INFO DRT-0194\] Start detail routing.\n"
} -returnCodes error -match glob -result {*no violation count*}

# ANTENNAS
test antenna-nets {violating nets, not pins} -body {
    flow_report::antenna_nets [case flow_antenna.log]
} -result 2

test antenna-none {a log without the check is an error} -body {
    flow_report::antenna_nets [case flow_sta.log]
} -returnCodes error -match glob -result {*no antenna check*}

# SLACK
test slack-negative {a negative setup slack keeps its sign} -body {
    flow_report::worst_slack [case flow_sta.log] max
} -result -0.123

test slack-hold {hold slack from the same log} -body {
    flow_report::worst_slack [case flow_sta.log] min
} -result 0.0456

test slack-worst-first {the smaller of two, smaller first} -body {
    flow_report::worst_slack "worst slack max 0.25\nworst slack max 1.5\n" max
} -result 0.25

test slack-worst-last {the smaller of two, smaller last} -body {
    flow_report::worst_slack "worst slack min 1.5\nworst slack min -0.25\n" min
} -result -0.25

test slack-infinite {no constrained path is an error} -body {
    flow_report::worst_slack [case flow_sta_inf.log] max
} -returnCodes error -match glob -result {*not a number*}

test slack-garbled {a mangled value is an error} -body {
    flow_report::worst_slack "worst slack max 0.1.2\n" max
} -returnCodes error -match glob -result {*not a number*}

test slack-missing {a log without the report is an error} -body {
    flow_report::worst_slack [case flow_antenna.log] min
} -returnCodes error -match glob -result {*no min slack*}

# LEAKAGE
# 5.85 uW of leakage in the Total row, against 3.9 uW in the first row and other figures in the
# other columns.
test leakage-known {Total row's leakage over the supply} -body {
    set current [flow_report::leakage_ua [case flow_power.log] 1.95]
    expr {abs($current - 3.0) < 1e-9}
} -result 1

test leakage-garbled {a mangled leakage value is an error} -body {
    flow_report::leakage_ua [case flow_power_garbled.log] 1.95
} -returnCodes error -match glob -result {*not a number*}

test leakage-no-report {a log without the power report is an error} -body {
    flow_report::leakage_ua [case flow_sta.log] 1.95
} -returnCodes error -match glob -result {*0 power reports*}

test leakage-no-total {a report cut before its Total row is an error} -body {
    flow_report::leakage_ua [case flow_power_no_total.log] 1.95
} -returnCodes error -match glob -result {*0 Total rows*}

test leakage-zero {no leakage means no cell was bound} -body {
    flow_report::leakage_ua [string map {5.850000e-06 0.000000e+00} [case flow_power.log]] 1.95
} -returnCodes error -match glob -result {*no cell was bound*}

test leakage-supply {the supply must be positive} -body {
    flow_report::leakage_ua [case flow_power.log] 0
} -returnCodes error -match glob -result {*positive voltage*}

test read-missing {a missing file is an error} -body {
    flow_report::read_file [file join [temporaryDirectory] no_such_report.rpt]
} -returnCodes error -match glob -result {*no report file*}

cleanupTests
