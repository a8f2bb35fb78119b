source [file join [file dirname [info script]] lib wake.tcl]

# BIAS CURRENTS
# Drain currents of one unit device in every bias branch, by their names in the records.
set currents {
    dac_bias        @m.xdut.xdac_bias.xsrc5.msky130_fd_pr__pfet_01v8[id]
    dac_mod         @m.xdut.xdac_mod.xsrc5.msky130_fd_pr__pfet_01v8[id]
    tia_tail        @m.xdut.xtia.xtail1.msky130_fd_pr__nfet_01v8[id]
    integrator_tail @m.xdut.xintegrator.xtaila1.msky130_fd_pr__nfet_01v8[id]
    mon_ref_unit    @m.xdut.xmon_ref.xbase.msky130_fd_pr__nfet_01v8[id]
    predriver_tail  @m.xdut.xpredriver.xtaila.msky130_fd_pr__nfet_01v8[id]
    vcasn_replica   @m.xdut.xbias_gen.xncr.msky130_fd_pr__nfet_g5v0d10v5[id]
}

# FINAL VALUES
# The awake run starts from the operating point with SLEEP low and READY low, so no burst runs,
# and the mean over its last 200 ns is each current's final value.
set awake [wake::magnitudes [waves::bench_record wake_awake.dat $argv] $currents]
set awake_t [waves::column $awake time]
set awake_end [lindex $awake_t end]
if {$awake_end < 250e-9} {
    error "wake: the awake run ends after only [expr {$awake_end * 1e9}] ns"
}
if {[waves::max_in $awake_t [waves::column $awake v(sleep)] 0 $awake_end] > 0.1} {
    error "wake: SLEEP is not low in the awake run"
}
set finals [wake::window_means $awake_t $awake [dict keys $currents] [expr {$awake_end - 200e-9}] $awake_end]

# STANDBY AND WAKE
# The record starts in standby from its operating point.
set data [wake::magnitudes [waves::bench_record wake.dat $argv] $currents]
set t [waves::column $data time]
set end [lindex $t end]
set laser [waves::column $data v(ild)]
set sleep [waves::column $data v(sleep)]
set ready [waves::column $data v(ready)]
set differential [waves::difference $data v(dp) v(dn)]
set threshold [expr {0.5 * [waves::max_in $t $sleep [lindex $t 0] $end]}]
if {[lindex $sleep 0] < $threshold} {
    error "wake: the record does not start in standby"
}
set sleep_off [lindex [waves::crossings $t $sleep $threshold fall] 0]
if {$sleep_off eq ""} {
    error "wake: SLEEP does not fall in the record"
}
set ready_on [lindex [waves::crossings $t $ready $threshold rise $sleep_off] 0]
if {$ready_on eq ""} {
    error "wake: READY does not rise after SLEEP falls"
}
set vcasn [waves::column $data v(xdut.vcasn)]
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
