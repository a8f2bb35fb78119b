package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib bare_elements.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# THE IP'S CIRCUITS
test circuits-no-ideal-elements {no leaf block holds an ideal element beyond the wire loads and the IREF pin} -body {
    bare::check [lsort [glob [file join $root circuit *.spice]]]
} -result {}

# KNOWN ANSWERS
test leaf-known {kit devices, Cw_ loads and comments pass, every other element is named once} -body {
    bare::check [list [case bare_leaf.spice]]
} -result {{bare_leaf.spice leaf Cref} {bare_leaf.spice leaf Chold} {bare_leaf.spice leaf Rload} {bare_leaf.spice leaf vbias} {bare_leaf.spice leaf Bgain} {bare_leaf.spice leaf Eamp} {bare_leaf.spice leaf Sswitch} {bare_leaf.spice bias_gen Cvpb}}

test continuation {an element split over two lines keeps its nodes} -body {
    lsearch -inline -index 1 [bare::elements "* leaf\n.subckt leaf A B\nRload A\n+ B 10k\n.ends leaf"] Rload
} -result {leaf Rload A B}

test cref-other-net {Cref of bias_gen on a net other than IREF is not allowed} -body {
    bare::allowed {bias_gen Cref VPB VDD}
} -result 0

# GARBLED AND MISSING INPUT
test unclosed {a subcircuit that is never closed fails} -body {
    bare::check [list [case bare_unclosed.spice]]
} -returnCodes error -match glob -result {*never closed*}

test outside {an element outside any subcircuit fails} -body {
    bare::check [list [case bare_outside.spice]]
} -returnCodes error -match glob -result {*outside any subcircuit*}

test no-subckt {a netlist without a subcircuit fails} -body {
    bare::elements "* nothing here\n"
} -returnCodes error -match glob -result {*no subcircuit*}

test missing-file {a missing netlist fails} -body {
    bare::check [list [case none.spice]]
} -returnCodes error -match glob -result {*cannot read*none.spice*}

test no-files {an empty list of netlists fails} -body {
    bare::check {}
} -returnCodes error -match glob -result {*no netlist*}

cleanupTests
