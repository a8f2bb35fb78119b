source [file join [file dirname [info script]] lib measure.tcl]

set data [waves::bench_record standby.dat $argv]
set t [waves::column $data time]
set end [lindex $t end]
set laser [waves::column $data v(ild)]
set sleep [waves::column $data v(sleep)]
set threshold [expr {0.5 * [waves::max_in $t $sleep [lindex $t 0] $end]}]

# STANDBY ENTRY
set sleep_on [lindex [waves::crossings $t $sleep $threshold rise] 0]
if {$sleep_on eq ""} {
    error "standby: SLEEP does not rise in the record"
}

# The burst before SLEEP must have lit the laser, or the standby entry tests nothing.
set burst_peak [waves::max_in $t $laser [lindex $t 0] $sleep_on]
if {$burst_peak < 1.0} {
    error "standby: the laser peaked at $burst_peak mA before SLEEP, no burst ran"
}

# STANDBY CURRENT
# The last microsecond is the figure, and the one before it shows how far the current still moves.
set window 1e-6
if {$end - $sleep_on < 2.5 * $window} {
    error "standby: the record holds less than [expr {2.5 * $window * 1e6}] us of standby"
}
set totals {}
foreach from [list [expr {$end - 2 * $window}] [expr {$end - $window}]] {
    set total 0.0
    foreach supply {ivdd ivddio ilaser} {
        set mean [waves::mean $t [waves::column $data $supply] $from [expr {$from + $window}]]
        set total [expr {$total + $mean}]
        set last($supply) $mean
    }
    lappend totals $total
}

puts [format "standby_ua = %.4f" [expr {[lindex $totals 1] * 1e6}]]
puts [format "standby_before_ua = %.4f" [expr {[lindex $totals 0] * 1e6}]]
puts [format "standby_vdd_ua = %.4f" [expr {$last(ivdd) * 1e6}]]
puts [format "standby_vddio_ua = %.4f" [expr {$last(ivddio) * 1e6}]]
puts [format "standby_laser_ua = %.4f" [expr {$last(ilaser) * 1e6}]]

# NODES AT THE END
foreach name {vcasn imod ibias mod_so mod_sb bias_so bias_sb} {
    puts [format "${name}_end_v = %.4f" [waves::value_at $t [waves::column $data $name] $end]]
}
puts [format "burst_peak_ma = %.4f" $burst_peak]
