source [file join [file dirname [info script]] waves.tcl]

namespace eval model {}

# A DC sweep record of one DAC: the codes 0 to 63 in its first column, one named vector beside.
proc model::table {path name} {
    set data [waves::read $path]
    set codes [lindex $data 1]
    set values [waves::column $data $name]
    if {[llength $codes] != 64} {
        error "model: $path holds [llength $codes] codes, not 64"
    }
    set code 0
    foreach swept $codes {
        if {abs($swept - $code) > 1e-6} {
            error "model: $path has code $swept where $code belongs"
        }
        incr code
    }
    return $values
}

# The detection chain's figures in the order the model reads them after the two tables.
proc model::chain_names {} {
    return {reference_low_ua reference_high_ua transimpedance_kohm tia_offset_mv tout_high_mv tout_low_mv
        integrator_gain integrator_retention integrator_high_v integrator_low_v}
}

# The model reads the tables (mA), then the chain's figures (a dict under model::chain_names), one
# line for mon_ref and the TIA and one for the integrator, separated by white space.
proc model::write_parameters {path bias modulation chain} {
    foreach table [list $bias $modulation] {
        if {[llength $table] != 64} {
            error "model: a DAC table holds [llength $table] values, not 64"
        }
    }
    set figures {}
    foreach name [chain_names] {
        if {![dict exists $chain $name]} {
            error "model: no figure $name for the detection chain"
        }
        lappend figures [dict get $chain $name]
    }
    if {[dict size $chain] != [llength $figures]} {
        error "model: unknown figures for the detection chain: [dict keys $chain]"
    }
    foreach value [list {*}$bias {*}$modulation {*}$figures] {
        if {![string is double -strict $value]} {
            error "model: parameter $value is not a number"
        }
    }
    set channel [open $path w]
    puts $channel $bias
    puts $channel $modulation
    puts $channel [lrange $figures 0 5]
    puts $channel [lrange $figures 6 end]
    close $channel
}

# The integrator's figures from benches/model_integrator.spice: INTP-INTN after one CLK-low half
# of a small input from reset (small), after one more half with none (next), and after a half of
# 800 mV above VCM (below) and below VCM (above). TOUT above VCM drives INTP-INTN negative.
proc model::integrator {input small next below above} {
    foreach value [list $input $small $next $below $above] {
        if {![string is double -strict $value]} {
            error "model: integrator reading $value is not a number"
        }
    }
    if {!($input > 0.0)} {
        error "model: integrator input $input V is not positive"
    }
    set gain [expr {-$small / $input}]
    if {!($gain > 0.0)} {
        error "model: integrator gain $gain is not positive"
    }
    set retention [expr {$next / $small}]
    if {!($retention > 0.0 && $retention <= 1.0)} {
        error "model: integrator retention $retention lies outside 0 to 1"
    }
    if {!($below < $small && $above > -$small)} {
        error "model: integrator clips $below and $above V do not lie beyond the small reading $small V"
    }
    return [dict create integrator_gain $gain integrator_retention $retention \
        integrator_high_v $above integrator_low_v $below]
}

# The lines of a model run that begin with a word, which must number exactly count.
proc model::lines {output word count} {
    set lines [regexp -all -inline -line "^$word .*$" $output]
    if {[llength $lines] != $count} {
        error "model: [llength $lines] lines begin with '$word', not $count"
    }
    return $lines
}

# The model's mean monitor current against the transistors', in % of the transistors'.
proc model::agreement_pct {model transistors} {
    if {$transistors <= 0} {
        error "model: transistor monitor current $transistors uA is not positive"
    }
    return [expr {100.0 * ($model - $transistors) / $transistors}]
}

# Of several agreements, the one farthest from zero.
proc model::worst {values} {
    if {![llength $values]} {
        error "model: no agreement to judge"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {set worst $value}
    }
    return $worst
}
