package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set image [file join [temporaryDirectory] sequencer_tb.vvp]
file delete $image

# The smoke testbench prints PASS, or one FAIL line a failed check and a count.
test sequencer-smoke {searches from 8 LSB off, limits, cut and repeated windows, reset without CLK} -body {
    exec iverilog -g2012 -o $image -s tb [file join $root rtl sequencer.sv] [file join $root tests sequencer_tb.sv]
    set output [exec vvp -n $image]
    set failures [regexp -all -line {^FAIL} $output]
    list $failures [regexp -line {^PASS$} $output]
} -cleanup {
    file delete $image
} -result {0 1}

cleanupTests
