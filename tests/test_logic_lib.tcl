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

# LOCK COUNTS
# The end of a run with two false locks, one missed lock and one failed check.
set lock_run [case_output logic_locks.log]

test count-false-locks {two false locks} -body {
    logic::count $lock_run false_locks
} -result 2

test count-missed-locks {one missed lock} -body {
    logic::count $lock_run missed_locks
} -result 1

test miss-lines {one MISS line for each false or missed lock, and no FAIL line among them} -body {
    set misses [logic::lock_misses $lock_run]
    list [llength $misses] [llength [lsearch -all -inline $misses FAIL*]]
} -result {3 0}

test fail-lines-without-misses {MISS lines are not failed checks} -body {
    llength [logic::failed_checks $lock_run]
} -result 1

test miss-mentioned {a line that only mentions MISS is not a miss} -body {
    llength [logic::lock_misses "  trial 3: MISS of nothing\nfalse_locks = 0\n"]
} -result 0

test count-false-locks-missing {a run without the lock counts is an error} -body {
    logic::count [case_output logic_three.log] false_locks
} -returnCodes error -match glob -result {*no line*}

test count-missed-locks-garbled {a lock count with words after it is an error} -body {
    logic::count [string map {"missed_locks = 1" "missed_locks = 1 of 343"} $lock_run] missed_locks
} -returnCodes error -match glob -result {*cannot read*}

test count-false-locks-twice {two false lock counts are an error} -body {
    logic::count "$lock_run\nfalse_locks = 2\n" false_locks
} -returnCodes error -match glob -result {*2 lines*}

cleanupTests
