set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# RUNS
# Each run is {label corner temperature shown}. An empty temperature keeps the corner's own,
# which is shown as in signoff/duiker_beam.limits.toml.
set runs {
    {tt tt {} 25}
    {ss_cold ss_cold {} -40}
    {ff_hot ff_hot {} 85}
    {tt_m40c tt -40 -40}
    {tt_25c tt 25 25}
    {tt_85c tt 85 85}
}
set figures {delay_ns delay_rise_ns delay_fall_ns}

# Without --at, signoff sim also runs every data-rate row's conditions, so the 100 MHz bench's
# own are named.
proc command_of {corner temperature out} {
    set command [list signoff sim signoff/duiker_beam.toml burst --corner $corner -j 1 --out $out \
        --at rate_mhz=100 --at vcm=0.8 --at vswing=0.2]
    if {$temperature ne ""} {
        lappend command --at temp=$temperature
    }
    return $command
}

proc start {corner temperature out} {
    set command [command_of $corner $temperature $out]
    return [open "|[list sh -c "exec [join $command] 2>&1"]" r]
}

# Reads one run to its end: a dict with the figures, or with failed and the reason. signoff sim
# also exits non-zero when a row misses at the run's conditions, so its figures are kept then and
# the miss is noted.
proc finish {channel} {
    global figures
    set output [read $channel]
    set exited [catch {close $channel}]
    set lines [regexp -all -inline -line {^burst .*delay_ns=.*$} $output]
    if {[llength $lines] != 1} {
        set last [lindex [split [string trim $output] \n] end]
        return [dict create failed "[llength $lines] burst lines in the output, last line: $last"]
    }
    set result [dict create note [expr {$exited ? "a row missed" : ""}]]
    foreach name $figures {
        if {![regexp "\\m$name=(\[-+0-9.eE\]+)" [lindex $lines 0] -> value] || ![string is double -strict $value]} {
            return [dict create failed "no $name in the output"]
        }
        dict set result $name $value
    }
    return $result
}

# COMMIT
set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [string trim [exec git status --porcelain -- . :!doc/runs/delay.txt]]

# Two runs at a time, each on one core.
set results [dict create]
set pending $runs
while {[llength $pending]} {
    set batch [lrange $pending 0 1]
    set pending [lrange $pending 2 end]
    set channels {}
    foreach run $batch {
        lassign $run label corner temperature
        lappend channels $label [start $corner $temperature build/delay/$label]
    }
    foreach {label channel} $channels {
        dict set results $label [finish $channel]
        puts "delay: $label done"
    }
}

# RECORD
set record [open [file join $root doc runs delay.txt] w]
puts $record "Data-to-light delay of the burst bench at 100 MHz, written by scripts/delay.tcl (make delay)"
if {$dirty eq ""} {
    puts $record "Commit: $commit"
} else {
    puts $record "Commit: $commit, with uncommitted changes in the tree"
}
puts $record "Command: [join [command_of CORNER {} build/delay/LABEL]] \[--at temp=T\]"
puts $record "Delays from the data's differential zero crossing to the laser current's 50% level,"
puts $record "settled cycles, to the last 50% crossing where an edge crosses more than once."
puts $record ""
puts $record [format "%-10s %-8s %-9s %-9s %-14s %s" Run Corner "Temp (C)" delay_ns delay_rise_ns delay_fall_ns]
set failures 0
foreach run $runs {
    lassign $run label corner temperature shown
    set result [dict get $results $label]
    if {[dict exists $result failed]} {
        incr failures
        puts $record [format "%-10s %-8s %-9s failed: %s" $label $corner $shown [dict get $result failed]]
        continue
    }
    set row [format "%-10s %-8s %-9s %-9.4f %-14.4f %-14.4f %s" $label $corner $shown \
        {*}[lmap name $figures {dict get $result $name}] [dict get $result note]]
    puts $record [string trimright $row]
}
close $record
puts "delay: wrote doc/runs/delay.txt, $failures of [llength $runs] runs failed"
exit [expr {$failures > 0}]
