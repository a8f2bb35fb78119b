package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib acquire.tcl]

# SYNTHETIC RECORD
# CLK rises every 40 ns from 20 ns. Each change is {edge bias mod locked at_limit}: the codes
# and flags load on the falling edge after that rising edge, with a 0.1 ns edge.
proc record {count changes} {
    set rises {}
    for {set edge 1} {$edge <= $count} {incr edge} {
        lappend rises [expr {(20 + 40 * $edge) * 1e-9}]
    }
    set t [list 0.0]
    set state [list 0 0 0 0]
    set states [list $state]
    foreach change $changes {
        set load [expr {[lindex $rises [expr {[lindex $change 0] - 1}]] + 20e-9}]
        lappend t $load [expr {$load + 0.1e-9}]
        lappend states $state
        set state [lrange $change 1 end]
        lappend states $state
    }
    lappend t [expr {[lindex $rises end] + 40e-9}]
    lappend states $state
    set bias_bits {}
    set mod_bits {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend bias_bits [lmap s $states {expr {1.8 * (([lindex $s 0] >> $bit) & 1)}}]
        lappend mod_bits [lmap s $states {expr {1.8 * (([lindex $s 1] >> $bit) & 1)}}]
    }
    set locked [lmap s $states {expr {1.8 * [lindex $s 2]}}]
    set at_limit [lmap s $states {expr {1.8 * [lindex $s 3]}}]
    return [list $t $bias_bits $mod_bits $locked $at_limit $rises]
}

# CAL rises 30 ns before the first rising edge, so a commit after edge N falls N + 0.25 periods
# after it.
proc summary {passes} {
    lmap pass $passes {list [format %.2f [dict get $pass periods]] [dict get $pass bias] \
        [dict get $pass mod] [dict get $pass locked] [dict get $pass at_limit]}
}

# PASS SCHEDULE
test commit-edges {first pass at 56, repeat passes every 66} -body {
    list [acquire::commit_edges 192] [acquire::commit_edges 64] [acquire::commit_edges 55]
} -result {{56 122 188} 56 {}}

# PASSES FROM A RECORD
# The working codes move on the edge before each commit, so a reading one edge early or late
# gets other codes.
test passes-cold-start {two passes, the second locks and ends the list} -body {
    lassign [record 192 {{55 12 3 0 0} {56 30 5 0 0} {121 20 20 0 0} {122 38 41 1 0} {150 9 9 1 0}}] \
        t bias mod locked at_limit rises
    summary [acquire::passes $t $bias $mod $locked $at_limit $rises 0.9 40e-9 30e-9]
} -result {{56.25 30 5 0 0} {122.25 38 41 1 0}}

test passes-at-limit {three passes at a limit, none locks} -body {
    lassign [record 192 {{56 63 20 0 1} {122 63 22 0 1} {187 1 1 0 0} {188 63 23 0 1}}] \
        t bias mod locked at_limit rises
    summary [acquire::passes $t $bias $mod $locked $at_limit $rises 0.9 40e-9 30e-9]
} -result {{56.25 63 20 0 1} {122.25 63 22 0 1} {188.25 63 23 0 1}}

test passes-short-window {a window shorter than the first pass is an error} -body {
    lassign [record 50 {{20 1 1 0 0}}] t bias mod locked at_limit rises
    acquire::passes $t $bias $mod $locked $at_limit $rises 0.9 40e-9 30e-9
} -returnCodes error -match glob -result {*no pass completed in 50*}

test passes-no-clock {a record without CLK edges is an error} -body {
    acquire::passes {0 1e-6} {} {} {0 0} {0 0} {} 0.9 40e-9 0
} -returnCodes error -match glob -result {*0 CLK edges*}

test line-format {one line of the record} -body {
    acquire::line transistors [dict create pass 2 periods 122.25 bias 38 mod 41 locked 1 at_limit 0]
} -result {transistors  pass 2 after 122.25 periods: codes 38/41, LOCKED 1, AT_LIMIT 0}

cleanupTests
