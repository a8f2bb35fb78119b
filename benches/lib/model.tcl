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

# The model reads the tables (mA), the reference levels (uA), the transimpedance (kohm) and the
# TIA offset (mV), separated by white space.
proc model::write_parameters {path bias modulation reference_low reference_high transimpedance offset} {
    foreach table [list $bias $modulation] {
        if {[llength $table] != 64} {
            error "model: a DAC table holds [llength $table] values, not 64"
        }
    }
    foreach value [list {*}$bias {*}$modulation $reference_low $reference_high $transimpedance $offset] {
        if {![string is double -strict $value]} {
            error "model: parameter $value is not a number"
        }
    }
    set channel [open $path w]
    puts $channel $bias
    puts $channel $modulation
    puts $channel [list $reference_low $reference_high $transimpedance $offset]
    close $channel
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
