source [file join [file dirname [info script]] lib measure.tcl]

set data [waves::bench_record burst.dat $argv]
set t [waves::column $data time]
set laser [waves::column $data v(ild)]
set enable [waves::column $data v(ben)]
set differential [waves::difference $data v(dp) v(dn)]
set supply [lmap a [waves::column $data ivdd] b [waves::column $data ivddio] {expr {$a + $b}}]

# EDGES OF THE BURST
set enable_mid [expr {0.5 * [waves::max_in $t $enable [lindex $t 0] [lindex $t end]]}]
set enable_on [lindex [waves::crossings $t $enable $enable_mid rise] 0]
set enable_off [lindex [waves::crossings $t $enable $enable_mid fall $enable_on] 0]
if {$enable_on eq "" || $enable_off eq ""} {
    error "burst: BEN does not rise and fall in the record"
}
set data_rises [waves::crossings $t $differential 0 rise $enable_on $enable_off]
set data_falls [waves::crossings $t $differential 0 fall $enable_on $enable_off]

# SETTLED CYCLES
# The last ten whole data periods before BEN falls.
if {[llength $data_rises] < 12} {
    error "burst: fewer than twelve data periods in the burst"
}
set settled_end [lindex $data_rises end]
set settled_start [lindex $data_rises end-10]
set wave [measure::square $t $laser $settled_start $settled_end]
set high [dict get $wave high]
set low [dict get $wave low]

# FIRST HIGH PHASE
set turn_on [measure::burst_on $t $laser $enable_on $data_falls $high]
set on [dict get $turn_on on]
if {[dict get $turn_on phase] > 0} {
    puts "burst: the first high phase did not settle"
}
set off [measure::turn_off $t $laser $enable_off 0.020]

# SUPPLY AND REVIEW FIGURES
set supply_mean [waves::mean $t $supply $settled_start $settled_end]
set vcasn [waves::column $data vcasn]
set gate [waves::column $data gate]
set tail [waves::column $data tail]
set before [expr {$enable_on - 1e-9}]
set burst_on_end [expr {$enable_on + 20e-9}]
set gate_rest [waves::value_at $t $gate $before]
set gate_kick [expr {max([waves::max_in $t $gate $enable_on $burst_on_end] - $gate_rest, \
                         $gate_rest - [waves::min_in $t $gate $enable_on $burst_on_end])}]
# Both currents flow in the dump while BEN is low.
set dump_idle [waves::mean $t [waves::column $data idump] [expr {$enable_on - 20e-9}] [expr {$enable_on - 2e-9}]]
set vcasn_dip [expr {[waves::value_at $t $vcasn $before] - [waves::min_in $t $vcasn $enable_on $burst_on_end]}]

# DATA TO LIGHT
# Edges of the settled cycles. The last rising data edge is left out, because BEN falls just after it.
set half [measure::half_period [lrange $data_rises end-10 end]]
set rising_edges [lrange $data_rises end-10 end-1]
set falling_edges {}
foreach fall $data_falls {
    if {$fall > $settled_start && $fall < $settled_end} {lappend falling_edges $fall}
}
set mid_level [expr {0.5 * ($high + $low)}]
set rising [measure::edge_delays $t $laser $rising_edges $half $mid_level rise]
set falling [measure::edge_delays $t $laser $falling_edges $half $mid_level fall]
set delay_rise [measure::average [dict get $rising delays]]
set delay_fall [measure::average [dict get $falling delays]]
set ambiguous [expr {[dict get $rising ambiguous] + [dict get $falling ambiguous]}]
if {$ambiguous} {
    puts "burst: $ambiguous settled edges cross 50% more than once, delays taken to the last crossing"
}
set reversal [expr {max([measure::edge_reversal $t $laser $rising_edges $half $high $low rise], \
                        [measure::edge_reversal $t $laser $falling_edges $half $high $low fall])}]

puts [format "t_on_ns = %.4f" [expr {$on * 1e9}]]
puts [format "t_off_ns = %.4f" [expr {$off * 1e9}]]
puts [format "rise_ns = %.4f" [expr {[dict get $wave rise] * 1e9}]]
puts [format "fall_ns = %.4f" [expr {[dict get $wave fall] * 1e9}]]
puts [format "supply_ma = %.4f" [expr {$supply_mean * 1e3}]]
puts [format "high_ma = %.4f" $high]
puts [format "low_ma = %.4f" $low]
puts [format "modulation_ma = %.4f" [expr {$high - $low}]]
puts [format "width_high_ns = %.4f" [expr {[dict get $wave high_width] * 1e9}]]
puts [format "width_low_ns = %.4f" [expr {[dict get $wave low_width] * 1e9}]]
puts [format "input_pp_mv = %.1f" [expr {1e3 * ([waves::max_in $t $differential $settled_start $settled_end] \
                                                - [waves::min_in $t $differential $settled_start $settled_end])}]]
puts [format "width_error_ns = %.4f" [expr {([dict get $wave high_width] - $half) * 1e9}]]
puts [format "delay_ns = %.4f" [expr {0.5 * ($delay_rise + $delay_fall) * 1e9}]]
puts [format "delay_rise_ns = %.4f" [expr {$delay_rise * 1e9}]]
puts [format "delay_fall_ns = %.4f" [expr {$delay_fall * 1e9}]]
puts [format "delay_ambiguous_edges = %d" $ambiguous]
puts [format "edge_reversal_ma = %.4f" $reversal]
puts [format "mirror_kick_mv = %.3f" [expr {$gate_kick * 1e3}]]
puts [format "vcasn_dip_mv = %.3f" [expr {$vcasn_dip * 1e3}]]
puts [format "dump_idle_ma = %.4f" [expr {$dump_idle * 1e3}]]
puts [format "tail_drain_min_v = %.4f" [waves::min_in $t $tail $settled_start $settled_end]]
