package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib model.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_model_lib_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# DAC TABLE RECORDS
# A record as wrdata writes it: the sweep and one vector, both under their names.
proc table_record {name codes value_of} {
    set text "v-sweep bias_ma\n"
    foreach code $codes {
        append text [format "%.7e %.7e\n" $code [$value_of $code]]
    }
    return [makeFile $text $name]
}
proc ideal_bias {code} {expr {0.05 * $code}}
proc all_codes {} {
    set codes {}
    for {set code 0} {$code < 64} {incr code} {lappend codes $code}
    return $codes
}

test table-known {64 codes give 64 currents in code order} -body {
    set values [model::table [table_record ideal.dat [all_codes] ideal_bias] bias_ma]
    list [llength $values] [expr {abs([lindex $values 40] - 2.0) < 1e-9}] [expr {abs([lindex $values 63] - 3.15) < 1e-9}]
} -result {64 1 1}

test table-short {a record of 32 codes is an error} -body {
    model::table [table_record short.dat [lrange [all_codes] 0 31] ideal_bias] bias_ma
} -returnCodes error -match glob -result {*32 codes, not 64*}

test table-skipped-code {a record whose sweep skips a code is an error} -body {
    set codes [all_codes]
    lset codes 10 10.5
    model::table [table_record skipped.dat $codes ideal_bias] bias_ma
} -returnCodes error -match glob -result {*code 1.0500000e+01 where 10 belongs*}

test table-garbled {a garbled record is an error} -body {
    model::table [file join [file dirname [info script]] cases garbled.dat] bias_ma
} -returnCodes error -match glob -result {waves:*}

test table-missing {a missing record is an error} -body {
    model::table [file join [temporaryDirectory] no_such.dat] bias_ma
} -returnCodes error -match glob -result {*no waveform file*}

test table-wrong-vector {a vector the record lacks is an error} -body {
    model::table [table_record other.dat [all_codes] ideal_bias] mod_ma
} -returnCodes error -match glob -result {*no vector mod_ma*}

# PARAMETER FILE
test parameters-written {the tables, the levels and the TIA figures, in that order} -body {
    set bias [lmap code [all_codes] {ideal_bias $code}]
    set modulation [lmap code [all_codes] {expr {0.2 * $code}}]
    set path [file join [temporaryDirectory] parameters.txt]
    model::write_parameters $path $bias $modulation 18.2 181.8 4.98 0.15
    set channel [open $path r]
    set numbers [regexp -all -inline {\S+} [read $channel]]
    close $channel
    file delete $path
    list [llength $numbers] [expr {abs([lindex $numbers 63] - 3.15) < 1e-9}] \
        [expr {abs([lindex $numbers 127] - 12.6) < 1e-9}] [lrange $numbers 128 end]
} -result {132 1 1 {18.2 181.8 4.98 0.15}}

test parameters-short-table {a table of 63 values is an error} -body {
    model::write_parameters [file join [temporaryDirectory] bad.txt] [lrepeat 63 0.1] [lrepeat 64 0.2] 18.2 181.8 5 0
} -returnCodes error -match glob -result {*63 values, not 64*}

test parameters-garbled {a value that is not a number is an error} -body {
    model::write_parameters [file join [temporaryDirectory] bad.txt] [lrepeat 64 0.1] [lrepeat 64 0.2] 18.2 nan? 5 0
} -returnCodes error -match glob -result {*nan? is not a number*}

# AGREEMENT
test agreement-model-high {a model 2% high gives +2} -body {
    format %.4f [model::agreement_pct 102.0 100.0]
} -result 2.0000

test agreement-model-low {the other order gives the other sign, in % of the transistors} -body {
    format %.4f [model::agreement_pct 100.0 102.0]
} -result -1.9608

test agreement-no-current {no transistor current is an error} -body {
    model::agreement_pct 100.0 0.0
} -returnCodes error -match glob -result {*not positive*}

test worst-second {the farther from zero, listed second} -body {
    model::worst {0.2 -0.5}
} -result -0.5

test worst-first {the farther from zero, listed first} -body {
    model::worst {-0.5 0.2}
} -result -0.5

test worst-empty {no agreement is an error} -body {
    model::worst {}
} -returnCodes error -match glob -result {*no agreement*}

cleanupTests
file delete -force $scratch
