set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {message} {
    puts stderr "r3: $message"
    exit 1
}

# COPY WITH THE EXTRA DELAY
set copy [file join $root build r3 tree]
file delete -force $copy
file mkdir $copy
foreach folder {circuit benches rtl scripts signoff tests layout} {
    file copy [file join $root $folder] $copy
}

# The delay patch leaves the drawn blocks as they are, so the copy takes their built views.
file mkdir [file join $copy build]
foreach folder {gds pex} {
    if {![file isdirectory [file join $root build $folder]]} {
        fail "no build/$folder, run make layout first"
    }
    file copy [file join $root build $folder] [file join $copy build]
}
set patch [file join $root tests cases r3_mon_ref_delay.patch]
if {[catch {exec patch -p1 -d $copy -i $patch} message]} {
    fail "the delay patch does not apply: $message"
}
if {[catch {exec tclsh [file join $copy scripts build_rtl.tcl]} message]} {
    fail "building the copy failed: $message"
}

# BOTH RUNS
proc start {folder out} {
    set command [list signoff sim signoff/duiker_beam.toml system --corner tt --at code_offset=8 --at mod_direction=1 --out $out]
    return [open "|[list sh -c "cd [list $folder] && exec [join $command] 2>&1"]" r]
}
set runs [dict create design [start $root build/r3/design] delayed [start $copy build/r3/delayed]]
set figures [dict create]
dict for {name channel} $runs {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        fail "the $name run failed: $message\n$output"
    }
    if {![regexp {row lock_er, [^:]*: ([-+0-9.eE]+) dB} $output -> value]} {
        fail "the $name run printed no lock_er row:\n$output"
    }
    dict set figures $name $value
}

# RECORD
set shift [expr {[dict get $figures delayed] - [dict get $figures design]}]
set record [open [file join $root doc runs r3_delay.txt] w]
puts $record "R3 delay sensitivity, written by scripts/r3_delay.tcl (make r3)"
puts $record "Run: signoff sim signoff/duiker_beam.toml system --corner tt --at code_offset=8 --at mod_direction=1"
puts $record "Copy: tests/cases/r3_mon_ref_delay.patch adds about 1 ns to mon_ref's DATA path"
puts $record [format "er_error_db design  = %.3f" [dict get $figures design]]
puts $record [format "er_error_db delayed = %.3f" [dict get $figures delayed]]
puts $record [format "shift_db = %.3f (aim: below 0.1 dB)" $shift]
close $record
puts [format "r3: er_error_db %.3f on the design, %.3f with 1 ns more, shift %.3f dB" \
    [dict get $figures design] [dict get $figures delayed] $shift]
