set root [file normalize [file join [file dirname [info script]] ..]]
set cells [expr {[llength $argv] ? $argv : {mod_stage bias_stage}}]

proc fail {message} {
    puts stderr "layout: $message"
    exit 1
}

if {[auto_execok magic] eq ""} {
    fail "magic not found on PATH"
}
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file readable $rcfile]} {
    fail "cannot read $rcfile"
}
set gds_dir [file join $root build gds]
set pex_dir [file join $root build pex]
file mkdir $gds_dir $pex_dir

# Magic writes each generated device as a subcell beside the top cell, so every block is drawn
# in its own folder under build/layout.
foreach cell $cells {
    set script [file join $root layout $cell.tcl]
    if {![file readable $script]} {
        fail "no layout script $script"
    }
    set work [file join $root build layout $cell]
    file delete -force $work
    file mkdir $work
    set gds [file join $gds_dir $cell.gds]
    file delete -force $gds
    set log [file join $work magic.log]
    # Magic's exit code says nothing of the script, so the written GDS is the test.
    catch {
        exec sh -c "cd [list $work] && magic -dnull -noconsole -rcfile [list $rcfile] [list $script] </dev/null" >$log 2>@1
    }
    if {![file exists [file join $work $cell.gds]]} {
        fail "$cell: Magic wrote no $cell.gds (see $log)"
    }
    file copy -force [file join $work $cell.gds] $gds
    puts "layout: wrote $gds"

    # EXTRACTION, ONE INSTANCE A DEVICE
    set pex [file join $pex_dir $cell.spice]
    file delete -force $pex
    set log [file join $work extract.log]
    catch {
        exec sh -c "cd [list $work] && CELL=[list $cell] magic -dnull -noconsole -rcfile [list $rcfile] [list [file join $root layout extract.tcl]] </dev/null" >$log 2>@1
    }
    if {![file exists [file join $work $cell.pex.spice]]} {
        fail "$cell: Magic wrote no extracted netlist (see $log)"
    }
    if {[catch {exec tclsh [file join $root scripts merge_fingers.tcl] [file join $work $cell.pex.spice] $pex} message]} {
        fail "$cell: merging the fingers failed: $message"
    }
    puts "layout: wrote $pex"
}
