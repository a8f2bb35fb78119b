package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Runs the dac bench's measures on a sink from tests/cases and returns its printed figures.
proc measure_sink {case} {
    global root
    set deck [file join [temporaryDirectory] dac_$case.spice]
    set channel [open $deck w]
    puts $channel "dac measure test, $case"
    puts $channel ".include [file join $root tests cases $case.spice]"
    puts $channel ".include [file join $root benches lib dac_measure.spice]"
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

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

test dac-full-scale {full scales of both DACs from the known sink} -body {
    set figures [measure_sink dac_sink]
    list [near [dict get $figures bias_fs_ma] 3.165 1e-4] [near [dict get $figures mod_fs_ma] 12.52 1e-4]
} -result {1 1}

test dac-carry {carry steps of 1.3 and 0.6 nominal steps against the mean step} -body {
    set figures [measure_sink dac_sink]
    list [near [dict get $figures bias_carry_lsb] [expr {1.3 * 63 / 63.3}] 1e-4] \
        [near [dict get $figures mod_carry_lsb] [expr {0.6 * 63 / 62.6}] 1e-4]
} -result {1 1}

test dac-compliance {1.4% less current at 0.8 V} -body {
    set figures [measure_sink dac_sink]
    near [dict get $figures compliance_pct] 98.6 1e-3
} -result 1

test dac-missing-source {no figures when the OUT source is missing} -body {
    set figures [measure_sink dac_sink_no_out]
    list [dict exists $figures bias_fs_ma] [dict exists $figures compliance_pct]
} -result {0 0}

test dac-no-transient-op {no bias figures when the first sweep has no DC solution} -body {
    set figures [measure_sink dac_sink_floating]
    list [dict exists $figures bias_fs_ma] [dict exists $figures bias_carry_lsb]
} -result {0 0}

cleanupTests
