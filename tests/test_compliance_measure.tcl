package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Runs the compliance benches' measures on a sink from tests/cases and returns its printed figures.
proc measure_sink {case} {
    global root
    set deck [file join [temporaryDirectory] compliance_$case.spice]
    set channel [open $deck w]
    puts $channel "compliance measure test, $case"
    puts $channel ".include [file join $root tests cases $case.spice]"
    puts $channel ".include [file join $root benches lib compliance_measure.spice]"
    puts $channel ".end"
    close $channel
    catch {exec ngspice -b $deck 2>@1} output
    file delete $deck
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

test compliance-known {10 mA at 1.5 V and 0.7% less at 0.8 V} -body {
    set figures [measure_sink compliance_sink]
    list [expr {abs([dict get $figures out_ma_1v5] - 10.0) < 1e-4}] \
        [expr {abs([dict get $figures compliance_pct] - 99.3) < 1e-4}]
} -result {1 1}

test compliance-false-point {nothing is printed with the gate above the supply} -body {
    dict exists [measure_sink compliance_false_point] compliance_pct
} -result 0

test compliance-missing-source {nothing is printed without the OUT source} -body {
    dict exists [measure_sink dac_sink_no_out] compliance_pct
} -result 0

cleanupTests
