source [file join [file dirname [info script]] lib measure.tcl]

set data [waves::bench_record system.dat $argv]
set t [waves::column $data time]
set light [waves::column $data v(po)]
set clock [waves::column $data v(clk)]
set calibrate [waves::column $data v(cal)]
set enable [waves::column $data v(ben)]
set differential [waves::difference $data v(dp) v(dn)]
set threshold [expr {0.5 * [waves::max_in $t $clock [lindex $t 0] [lindex $t end]]}]

# MONITOR TARGET
# 100 uA of mean monitor current is 4 mW of mean light at 0.025 A/W.
set target_mw 4.0

# CALIBRATION WINDOW
lassign [measure::cal_window $t $calibrate $clock $threshold] cal_on cal_off clock_rises
set clock_falls [waves::crossings $t $clock $threshold fall $cal_on]
if {[llength $clock_rises] < 64} {
    error "system: only [llength $clock_rises] comparator periods while CAL was high"
}
set window_end [lindex $clock_rises end]

# LOCK FIGURES
# The last whole data period is the two comparator periods before the window's last edge (the
# 64th in the lock rows). The levels take the two data periods before it, since the square
# measure needs two of each edge.
set mean_light [waves::mean $t $light [expr {$window_end - 80e-9}] $window_end]
set lock_wave [measure::square $t $light [expr {$window_end - 160e-9}] $window_end]
set ratio [measure::ratio_db [dict get $lock_wave high] [dict get $lock_wave low]]

# BURST FIGURES
# Sixteen whole data periods, starting 60 ns after BEN rises again.
set enable_on [lindex [waves::crossings $t $enable $threshold rise $cal_off] 0]
if {$enable_on eq ""} {
    error "system: BEN does not rise after the window"
}
set data_rises [waves::crossings $t $differential 0 rise [expr {$enable_on + 60e-9}]]
if {[llength $data_rises] < 17} {
    error "system: fewer than sixteen data periods in the burst"
}
set burst_light [waves::mean $t $light [lindex $data_rises 0] [lindex $data_rises 16]]
set burst_ratio [measure::square_ratio_db $t $light [lindex $data_rises 0] [lindex $data_rises 16]]

# CODES AFTER EACH LOAD
set bias_bits [lmap k {0 1 2 3 4 5} {waves::column $data v(bc$k)}]
set mod_bits [lmap k {0 1 2 3 4 5} {waves::column $data v(mc$k)}]
set previous ""
set count 0
foreach fall $clock_falls {
    if {$fall > $window_end} break
    set sample [expr {$fall + 10e-9}]
    set codes [list [measure::code_at $t $bias_bits $threshold $sample] [measure::code_at $t $mod_bits $threshold $sample]]
    if {$codes ne $previous} {
        incr count
        puts [format "load_%02d_ns = %.1f" $count [expr {$fall * 1e9}]]
        puts [format "load_%02d_bias = %d" $count [lindex $codes 0]]
        puts [format "load_%02d_mod = %d" $count [lindex $codes 1]]
        set previous $codes
    }
}

puts [format "window_periods = %d" [llength $clock_rises]]
puts [format "mon_error_pct = %.3f" [expr {100.0 * ($mean_light / $target_mw - 1.0)}]]
puts [format "er_error_db = %.3f" [expr {$ratio - 10.0}]]
puts [format "burst_power_error_pct = %.3f" [expr {100.0 * ($burst_light / $target_mw - 1.0)}]]
puts [format "burst_er_error_db = %.3f" [expr {$burst_ratio - 10.0}]]
puts [format "locked = %d" [expr {[waves::value_at $t [waves::column $data v(locked)] $window_end] > $threshold}]]
puts [format "at_limit = %d" [expr {[waves::value_at $t [waves::column $data v(at_limit)] $window_end] > $threshold}]]
puts [format "final_bias_code = %d" [measure::code_at $t $bias_bits $threshold $window_end]]
puts [format "final_mod_code = %d" [measure::code_at $t $mod_bits $threshold $window_end]]
