package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts merge_fingers.tcl]

proc case {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc device {text first} {
    foreach line [split $text \n] {
        if {[string match "$first *" $line]} {return $line}
    }
    return ""
}

test merge-count {three parallel fingers become one device with m=3} -body {
    set merged [merge::netlist [case fingers.spice]]
    regexp -inline {m=\S+} [device $merged "X0 D G S B"]
} -result {m=3}

test merge-junction-mean {ad and pd are the means, so 4/3 and 16/3} -body {
    set line [device [merge::netlist [case fingers.spice]] "X0 D G S B"]
    regexp {ad=(\S+)} $line -> ad
    regexp {pd=(\S+)} $line -> pd
    list [expr {abs($ad - 4.0 / 3) < 1e-4}] [expr {abs($pd - 16.0 / 3) < 1e-4}]
} -result {1 1}

test merge-swapped-terminals {a finger with drain and source swapped stays apart} -body {
    set merged [merge::netlist [case fingers.spice]]
    list [expr {[device $merged "X1 S G D B"] ne ""}] [regexp {m=} [device $merged "X1 S G D B"]]
} -result {1 0}

test merge-capacitors {two MIM units become one with m=2, wire capacitance kept} -body {
    set merged [merge::netlist [case fingers.spice]]
    list [regexp -inline {m=\S+} [device $merged "X2 D B"]] [expr {[device $merged "C0 D S"] ne ""}]
} -result {m=2 1}

test merge-existing-m {an instance that already has m=2 counts twice} -body {
    set merged [merge::netlist "X0 D G S B nfet w=1 l=1 ad=1 m=2\nX1 D G S B nfet w=1 l=1 ad=4"]
    set line [device $merged "X0 D G S B"]
    list [regexp -inline {m=\S+} $line] [regexp -inline {ad=\S+} $line]
} -result {m=3 ad=2}

test merge-scale-suffix {Magic's 1.709k reads as 1709}  -body {
    set merged [merge::netlist "X0 D G S B nfet w=1 l=1 pd=1.709k\nX1 D G S B nfet w=1 l=1 pd=0.291k"]
    regexp -inline {pd=\S+} [device $merged "X0 D G S B"]
} -result {pd=1000}

test merge-garbled {a transistor with three nets is refused} -body {
    merge::netlist [case fingers_garbled.spice]
} -returnCodes error -match glob -result {*four nets*}

test merge-missing-file {a missing netlist fails} -body {
    merge::main [list [file join [temporaryDirectory] none.spice] [file join [temporaryDirectory] out.spice]]
} -returnCodes error -match glob -result {*none.spice*}

cleanupTests
