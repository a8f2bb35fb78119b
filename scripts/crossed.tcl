set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {message} {
    puts stderr "crossed: $message"
    exit 1
}

set benches {burst tia startup dac}
set corners {ss_cold_fastrc ff_hot_lowv ss_hot ff_cold}
set system_corner ss_hot
set system_offsets {-8 8}
set system_directions {1 -1}

# TREE UNDER TEST
# With no argument the work tree is run. With a revision, its circuits are checked out under
# build/crossed and run on today's benches and configurations, so both designs meet the same test.
set revision [lindex $argv 0]
if {$revision eq ""} {
    set tree $root
    set label "work tree at [exec git -C $root rev-parse --short HEAD]"
} else {
    set tree [file join $root build crossed $revision]
    file delete -force $tree
    file mkdir $tree
    if {[catch {exec sh -c "git -C [list $root] archive [list $revision] circuit rtl | tar -x -C [list $tree]"} message]} {
        fail "cannot check out $revision: $message"
    }
    foreach folder {benches scripts signoff layout tests} {
        file copy [file join $root $folder] $tree
    }
    set label "circuits of [exec git -C $root rev-parse --short $revision] on the benches of [exec git -C $root rev-parse --short HEAD]"
}
if {[catch {exec tclsh [file join $tree scripts build_rtl.tcl]} message]} {
    fail "building the sequencer failed: $message"
}

# An older revision is run on its schematics, because today's layouts belong to today's circuits.
set view {}
if {$revision eq ""} {
    if {[catch {exec tclsh [file join $tree scripts layout.tcl]} message]} {
        fail "building the layouts failed: $message"
    }
} else {
    set view --schematic
}

# The system bench is not in the crossed configuration, because it takes minutes a run, so it
# gets its lock rows in a copy of that configuration under build. Each run names its code offset
# and mod_direction, which take the place of the rows' own conditions, so the same three rows
# judge the mixed starts.
set channel [open [file join $tree signoff duiker_beam_crossed.toml] r]
set config [read $channel]
close $channel
append config {
[[bench]]
name = "system"
deck = "benches/system.spice"
post = "tclsh benches/system_post.tcl"
minutes = 30

[[spec]]
name = "lock_mean"
figure = "system.mon_error_pct"
min = -5
max = 5
at = {code_offset = [-8, 8]}
unit = "%"

[[spec]]
name = "lock_er"
figure = "system.er_error_db"
min = -1
max = 1
at = {code_offset = [-8, 8]}
unit = "dB"

[[spec]]
name = "lock_flag"
figure = "system.locked"
min = 1
at = {code_offset = [-8, 8]}
}
file mkdir [file join $tree build crossed]
set system_config [file join build crossed system.toml]
set channel [open [file join $tree $system_config] w]
puts -nonewline $channel $config
close $channel

# RUNS, THREE AT A TIME
set jobs {}
foreach bench $benches {
    foreach corner $corners {
        lappend jobs [list signoff sim signoff/duiker_beam_crossed.toml $bench --corner $corner \
            --out build/crossed/runs/${bench}_$corner {*}$view]
    }
}
foreach direction $system_directions {
    foreach offset $system_offsets {
        lappend jobs [list signoff sim $system_config system --corner $system_corner --at code_offset=$offset \
            --at mod_direction=$direction --out build/crossed/runs/system_${system_corner}_${offset}_$direction {*}$view]
    }
}
set results [dict create]
for {set first 0} {$first < [llength $jobs]} {incr first 3} {
    set batch [lrange $jobs $first [expr {$first + 2}]]
    set channels {}
    foreach job $batch {
        lappend channels [open "|[list sh -c "cd [list $tree] && exec [join $job] 2>&1"]" r]
    }
    foreach job $batch channel $channels {
        dict set results $job [read $channel]
        catch {close $channel}
    }
}

# RECORD
set record_file [file join $root doc runs crossed.txt]
set record [open $record_file [expr {[file exists $record_file] && $revision ne "" ? "a" : "w"}]]
puts $record "Crossed corners, written by scripts/crossed.tcl (make crossed)"
puts $record "Design: $label"
puts $record "Corners (signoff/duiker_beam_crossed.toml): ss_cold_fastrc is ss, -40 C, 1.62 V, 3.0 V, res and cap low;"
puts $record "ff_hot_lowv is ff, 85 C, 1.62 V, 3.0 V, res and cap high; ss_hot is ss, 85 C, 1.62 V, 3.0 V, laser aged 10%"
puts $record "at its lock point in the burst and system benches; ff_cold is ff, -40 C, 1.98 V, 3.6 V, res and cap low."
puts $record ""
foreach job $jobs {
    set output [dict get $results $job]
    set out [lsearch $job --out]
    puts $record "Command: [join [lreplace $job $out [expr {$out + 1}]]]"
    foreach line [split $output \n] {
        if {[regexp {^(\w+ \S+(?: \w+=\S+)*): (.*)$} $line -> head figures] && ![string match row* $line]} {
            puts $record "  figures: $figures"
        } elseif {[regexp {^row (\S+), (met|missed|not measured)[^:]*: (.*)$} $line -> row verdict rest]} {
            puts $record [format "  %-6s %s: %s" [expr {$verdict eq "met" ? "pass" : "miss"}] $row $rest]
        } elseif {[regexp {SIGNOFF ERROR|Error} $line]} {
            puts $record "  error: $line"
        }
    }
    puts $record ""
}
close $record
puts "crossed: wrote $record_file"
