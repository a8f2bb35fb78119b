package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib logic.tcl]

set cases [file join [file dirname [info script]] cases]

proc case_output {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# KNOWN ANSWERS
test count-failures {three failed checks} -body {
    logic::count [case_output logic_three.log] failures
} -result 3

test count-reset {six unknown bits from the reset test} -body {
    logic::count [case_output reset_two.log] reset_unknowns
} -result 6

test failed-lines {one FAIL line for each failed check} -body {
    llength [logic::failed_checks [case_output logic_three.log]]
} -result 3

# BAD OUTPUT
test count-missing {a run that stopped before its last line is an error} -body {
    logic::count [case_output logic_missing.log] failures
} -returnCodes error -match glob -result {*no line*}

test count-garbled {a count with words after it is an error} -body {
    logic::count [case_output logic_garbled.log] failures
} -returnCodes error -match glob -result {*cannot read*}

test count-twice {two lines of the same name are an error} -body {
    logic::count [case_output logic_twice.log] failures
} -returnCodes error -match glob -result {*2 lines*}

test count-other-name {the reset count is not read from the logic bench's output} -body {
    logic::count [case_output logic_three.log] reset_unknowns
} -returnCodes error -match glob -result {*no line*}

cleanupTests
