package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib offset.tcl]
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
proc chain_figures {} {
    return [dict create reference_low_ua 18.2 reference_high_ua 181.8 transimpedance_kohm 4.98 \
        tia_offset_mv 0.15 tout_high_mv 827.6 tout_low_mv -746.5 integrator_gain 13.35 \
        integrator_retention 0.515 integrator_high_v 1.7 integrator_low_v -1.39]
}

test parameters-written {the tables, then the chain's figures in the model's order, not the dict's} -body {
    set bias [lmap code [all_codes] {ideal_bias $code}]
    set modulation [lmap code [all_codes] {expr {0.2 * $code}}]
    set path [file join [temporaryDirectory] parameters.txt]
    model::write_parameters $path $bias $modulation [dict merge {integrator_gain 13.35} [chain_figures]]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    file delete $path
    set numbers [regexp -all -inline {\S+} [join $lines]]
    list [llength $lines] [llength $numbers] [expr {abs([lindex $numbers 63] - 3.15) < 1e-9}] \
        [expr {abs([lindex $numbers 127] - 12.6) < 1e-9}] [lrange $numbers 128 end]
} -result {4 138 1 1 {18.2 181.8 4.98 0.15 827.6 -746.5 13.35 0.515 1.7 -1.39}}

test parameters-short-table {a table of 63 values is an error} -body {
    model::write_parameters [file join [temporaryDirectory] bad.txt] [lrepeat 63 0.1] [lrepeat 64 0.2] \
        [chain_figures]
} -returnCodes error -match glob -result {*63 values, not 64*}

test parameters-garbled {a figure that is not a number is an error} -body {
    model::write_parameters [file join [temporaryDirectory] bad.txt] [lrepeat 64 0.1] [lrepeat 64 0.2] \
        [dict replace [chain_figures] reference_high_ua nan?]
} -returnCodes error -match glob -result {*nan? is not a number*}

test parameters-missing-figure {a chain without its integrator clip is an error} -body {
    model::write_parameters [file join [temporaryDirectory] bad.txt] [lrepeat 64 0.1] [lrepeat 64 0.2] \
        [dict remove [chain_figures] integrator_low_v]
} -returnCodes error -match glob -result {*no figure integrator_low_v*}

test parameters-unknown-figure {a misspelt figure is an error, not left out} -body {
    model::write_parameters [file join [temporaryDirectory] bad.txt] [lrepeat 64 0.1] [lrepeat 64 0.2] \
        [dict replace [chain_figures] tout_hihg_mv 800]
} -returnCodes error -match glob -result {*unknown figures*}

# INTEGRATOR FIGURES
test integrator-known {gain, retention and clips from the four readings} -body {
    set figures [model::integrator 0.02 -0.267 -0.1375 -1.39 1.7]
    list [format %.3f [dict get $figures integrator_gain]] [format %.4f [dict get $figures integrator_retention]] \
        [dict get $figures integrator_high_v] [dict get $figures integrator_low_v]
} -result {13.350 0.5150 1.7 -1.39}

test integrator-wrong-sign {a small input that drives INTP-INTN positive is an error} -body {
    model::integrator 0.02 0.267 0.1375 -1.39 1.7
} -returnCodes error -match glob -result {*gain -13.35* not positive*}

test integrator-growing {a reading that grows without input is an error} -body {
    model::integrator 0.02 -0.267 -0.3 -1.39 1.7
} -returnCodes error -match glob -result {*retention * outside 0 to 1*}

test integrator-clips-swapped {clips of the wrong signs are an error} -body {
    model::integrator 0.02 -0.267 -0.1375 1.7 -1.39
} -returnCodes error -match glob -result {*clips 1.7 and -1.39 V*}

# The tail of an integrator run's log, and the same without its last reading.
proc integrator_log {name} {
    set output [offset::read_file [file join [file dirname [info script]] cases $name]]
    model::integrator {*}[lmap figure {small_input small_v next_v below_v above_v} {
        offset::figure $output $figure
    }]
}

test integrator-log {the readings as ngspice prints them} -body {
    set figures [integrator_log model_integrator.log]
    list [format %.3f [dict get $figures integrator_gain]] [format %.4f [dict get $figures integrator_retention]] \
        [dict get $figures integrator_high_v] [dict get $figures integrator_low_v]
} -result {13.269 0.5238 1.700211e+00 -1.378671e+00}

test integrator-log-short {a log without the high clip is an error} -body {
    integrator_log model_integrator_short.log
} -returnCodes error -match glob -result {*'above_v = number', found 0*}

test integrator-garbled {a reading that is not a number is an error} -body {
    model::integrator 0.02 -0.267 {} -1.39 1.7
} -returnCodes error -match glob -result {*reading  is not a number*}

# RUN LINES
test lines-known {the lines that begin with the word, not those of its figures} -body {
    set output "acquire a 1\nacquire_periods = 2\npoint b\nacquire c 3\n"
    model::lines $output acquire 2
} -result {{acquire a 1} {acquire c 3}}

test lines-missing {one line fewer than expected is an error} -body {
    model::lines "acquire a 1\nmodel: done\n" acquire 24
} -returnCodes error -match glob -result {*1 lines begin with 'acquire', not 24*}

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
