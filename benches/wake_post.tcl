source [file join [file dirname [info script]] lib wake.tcl]

set data [waves::bench_record wake.dat $argv]
set t [waves::column $data time]
set end [lindex $t end]
set laser [waves::column $data v(ild)]
set sleep [waves::column $data v(sleep)]
set ready [waves::column $data v(ready)]
set differential [waves::difference $data v(dp) v(dn)]
set threshold [expr {0.5 * [waves::max_in $t $sleep [lindex $t 0] $end]}]
set currents {dac_bias dac_mod tia_tail integrator_tail mon_ref_unit predriver_tail vcasn_replica}

# STANDBY AND WAKE
set sleep_on [lindex [waves::crossings $t $sleep $threshold rise] 0]
if {$sleep_on eq ""} {
    error "wake: SLEEP does not rise in the record"
}
set sleep_off [lindex [waves::crossings $t $sleep $threshold fall $sleep_on] 0]
if {$sleep_off eq ""} {
    error "wake: SLEEP does not fall after it rises"
}
set ready_on [lindex [waves::crossings $t $ready $threshold rise $sleep_off] 0]
if {$ready_on eq ""} {
    error "wake: READY does not rise after SLEEP falls"
}

# FINAL VALUES
# The record starts awake from the operating point, with the sequencer in reset so that no
# burst runs, and the mean over the 200 ns before SLEEP rises is each current's final value.
if {$sleep_on < 250e-9} {
    error "wake: SLEEP rises after only [expr {$sleep_on * 1e9}] ns awake"
}
set finals [wake::window_means $t $data $currents [expr {$sleep_on - 200e-9}] $sleep_on]
set vcasn [waves::column $data vcasn]
puts [format "vcasn_at_wake_v = %.4f" [waves::value_at $t $vcasn $sleep_off]]

# BIAS CURRENTS WITHIN 2%
# The currents must have settled against their final values half a data bit before the first
# data edge, shortly before READY, because the data moves the tails through the input pairs and
# mon_ref, and the burst that READY lets through kicks VCASN and its replica.
set data_on [lindex [waves::crossings $t $differential 0 rise $sleep_off] 0]
if {$data_on eq "" || $data_on > $ready_on} {
    error "wake: the data does not start between SLEEP falling and READY rising"
}
set data_falls [waves::crossings $t $differential 0 fall $data_on]
set half_bit [expr {[lindex $data_falls 0] - $data_on}]
set delays [wake::settle_delays $t $data $finals $sleep_off [expr {$data_on - $half_bit}]]
dict for {name delay} $delays {
    puts [format "settle_%s_us = %.4f" $name [expr {$delay * 1e6}]]
}
lassign [wake::slowest $delays] slowest wake_time
puts [format "wake_us = %.4f" [expr {$wake_time * 1e6}]]
puts [format "ready_us = %.4f" [expr {($ready_on - $sleep_off) * 1e6}]]

# BURST LET THROUGH BY READY
set data_rises [waves::crossings $t $differential 0 rise $ready_on]
set data_falls [waves::crossings $t $differential 0 fall $ready_on]
if {[llength $data_rises] < 12} {
    error "wake: fewer than twelve data periods after READY rises"
}
set wave [measure::square $t $laser [lindex $data_rises end-10] [lindex $data_rises end]]
set high [dict get $wave high]
set turn_on [measure::burst_on $t $laser $ready_on $data_falls $high]
if {[dict get $turn_on phase] > 0} {
    puts "wake: the first high phase did not settle"
}
puts [format "t_on_ns = %.4f" [expr {[dict get $turn_on on] * 1e9}]]
puts [format "high_ma = %.4f" $high]

# LASER CURRENT DURING THE WAKE
# Against the settled high level, over everything from SLEEP falling to the end.
set peak [waves::max_in $t $laser $sleep_off $end]
puts [format "laser_peak_pct = %.3f" [expr {100.0 * $peak / $high}]]
puts [format "laser_before_ready_ma = %.4f" [waves::max_in $t $laser $sleep_off $ready_on]]
puts [format "vcasn_at_ready_v = %.4f" [waves::value_at $t $vcasn $ready_on]]
