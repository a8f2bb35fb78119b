source [file join [file dirname [info script]] lib measure.tcl]

set data [waves::bench_record startup.dat $argv]
set t [waves::column $data time]
set end [lindex $t end]

# SUPPLIES AT 90%
set ready 0.0
foreach supply {v(vdd) v(vddio)} {
    set y [waves::column $data $supply]
    set at [lindex [waves::crossings $t $y [expr {0.9 * [lindex $y end]}] rise] 0]
    if {$at eq ""} {error "startup: $supply never reaches 90%"}
    set ready [expr {max($ready, $at)}]
}

# BIAS CURRENTS WITHIN 2%
# The last tenth of the record must already be settled, so a slow drift reads as a failure.
set worst 0.0
foreach name {dac_bias dac_mod tia_tail integrator_tail mon_ref_unit predriver_tail vcasn_replica} {
    set y [waves::column $data $name]
    set final [lindex $y end]
    if {$final <= 0} {error "startup: $name ends at $final, no bias current"}
    set settled [waves::settle_time $t $y [expr {0.98 * $final}] [expr {1.02 * $final}] $ready $end]
    if {$settled eq "" || $settled > 0.9 * $end} {
        error "startup: $name has not settled by the end of the record"
    }
    set delay [expr {$settled - $ready}]
    puts [format "settle_%s_us = %.4f" $name [expr {$delay * 1e6}]]
    set worst [expr {max($worst, $delay)}]
}
puts [format "settle_us = %.4f" [expr {$worst * 1e6}]]
