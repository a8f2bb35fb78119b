set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts lib ci_time.tcl]

proc print_pending {} {
    set channel [open [file join signoff pending] r]
    puts "\nsignoff/pending:\n[read $channel]"
    close $channel
}

proc fail {message} {
    puts stderr "test: $message"
    exit 1
}

# KNOWN MISSES
# tests/known_misses names test cases that fail today; they are printed and do not fail the run.
set known {}
set misses_file [file join tests known_misses]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {lappend known [lindex $line 0]}
    }
    close $channel
}

# OWN TESTS
set passed 0
set failed 0
set unexpected {}
set listed {}
set files [lsort [glob -nocomplain [file join tests test_*.tcl]]]
if {![llength $files]} {
    fail "no test files in tests/"
}
foreach file $files {
    catch {exec tclsh $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fails]} {
        fail "$file printed no tcltest summary"
    }
    if {$total == 0} {
        fail "$file ran no test"
    }
    incr passed $pass
    incr failed $fails
    foreach name [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output] {
        if {[string match "==== *" $name]} continue
        if {$name in $known} {lappend listed $name} else {lappend unexpected $name}
    }
}
if {[llength $listed]} {
    puts "listed misses: [join [lsort -unique $listed] {, }]"
}
puts "tests: $passed passed, $failed failed"
if {[llength $unexpected]} {
    fail "unexpected failures: [join [lsort -unique $unexpected] {, }]"
}
if {$failed != [llength [lsort -unique $listed]]} {
    fail "$failed failed, of which [llength [lsort -unique $listed]] are listed"
}

# SIGNOFF
# The configurations run side by side, so that no core stands idle while one of them finishes
# its longest run. The one with the most benches takes every core and each other a quarter of
# them, at least one, so the machine is oversubscribed only while the smaller ones run.
if {[auto_execok signoff] eq ""} {
    fail "the signoff command is not installed"
}
if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
    fail "cannot count the cores: $cores"
}
set configs {}
foreach config [lsort [glob -nocomplain [file join signoff *.toml]]] {
    if {![string match *.limits.toml $config]} {lappend configs $config}
}
if {![llength $configs]} {
    fail "no configuration in signoff/"
}
proc bench_count {config} {
    return [expr {max(1, [llength [ci_time::benches [ci_time::read_file $config]]])}]
}
set most 1
foreach config $configs {
    set most [expr {max($most, [bench_count $config])}]
}

proc collect {config channel} {
    global signoff_log finished
    if {[gets $channel line] >= 0} {
        append signoff_log($config) $line \n
        return
    }
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        # The verdict line decides, and signoff's exit code agrees with it.
        catch {close $channel}
        set finished($config) [clock seconds]
    }
}

set started [clock seconds]
foreach config $configs {
    set share [expr {[bench_count $config] == $most ? $cores : max(1, $cores / 4)}]
    set signoff_log($config) ""
    set channel [open "|signoff run $config -j $share 2>@1" r]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list collect $config $channel]
    puts "signoff run $config -j $share"
}
while {[array size finished] < [llength $configs]} {
    vwait finished
}

set verdicts {}
set failed {}
foreach config $configs {
    puts "\nsignoff run $config ([expr {$finished($config) - $started}] s)"
    puts -nonewline $signoff_log($config)
    set last ""
    foreach line [split $signoff_log($config) \n] {
        if {[string trim $line] ne ""} {set last $line}
    }
    lappend verdicts $config $last
    if {![regexp {^SIGNOFF (PASS|OPEN)} $last]} {
        lappend failed "$config ended '$last'"
    }
}
if {[llength $failed]} {
    print_pending
    fail [join $failed "; "]
}

# PENDING
print_pending
foreach {config verdict} $verdicts {
    puts "$config: $verdict"
}
