set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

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
if {[auto_execok signoff] eq ""} {
    fail "the signoff command is not installed"
}
set verdicts {}
foreach config [lsort [glob -nocomplain [file join signoff *.toml]]] {
    if {[string match *.limits.toml $config]} continue
    puts "signoff run $config"
    set channel [open "|signoff run $config 2>@1" r]
    set last ""
    while {[gets $channel line] >= 0} {
        puts $line
        if {[string trim $line] ne ""} {set last $line}
    }
    # The verdict line decides, and signoff's exit code agrees with it.
    catch {close $channel}
    lappend verdicts $config $last
    if {![regexp {^SIGNOFF (PASS|OPEN)} $last]} {
        print_pending
        fail "$config ended '$last'"
    }
}
if {![llength $verdicts]} {
    fail "no configuration in signoff/"
}

# PENDING
print_pending
foreach {config verdict} $verdicts {
    puts "$config: $verdict"
}
