source [file join [file dirname [info script]] lib logic.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)
file mkdir $folder
set root [file normalize [file join [file dirname [info script]] ..]]
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
set sources [list [file join $root rtl sequencer.sv] [file join $root model duiker_beam_model.sv]]

# BUILD AND RUN
# Each testbench's whole output is kept in the run folder, as is each image.
proc simulate {bench} {
    global folder root sources
    set image [file join $folder $bench.vvp]
    set log [file join $folder $bench.log]
    file delete $image $log
    if {[catch {exec iverilog -g2012 -s $bench -o $image {*}$sources [file join $root benches $bench.sv] 2>@1} output]} {
        fail "iverilog failed on $bench.sv\n$output"
    }
    set status [catch {exec vvp -n $image 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        fail "vvp failed on $bench (output in $log)\n[join [lrange [split $output \n] end-9 end] \n]"
    }
    return $output
}

# A count that cannot be read fails the bench with the parser's message.
proc read_count {bench output name} {
    if {[catch {logic::count $output $name} value]} {
        puts stderr "$value (output of $bench in [file join $::folder $bench.log])"
        exit 1
    }
    return $value
}

set logic_output [simulate logic_tb]
set failures [read_count logic_tb $logic_output failures]
set failed [logic::failed_checks $logic_output]
if {[llength $failed] != $failures} {
    fail "logic_tb printed $failures failures but [llength $failed] FAIL lines"
}
set false_locks [read_count logic_tb $logic_output false_locks]
set missed_locks [read_count logic_tb $logic_output missed_locks]
set misses [logic::lock_misses $logic_output]
if {[llength $misses] != $false_locks + $missed_locks} {
    fail "logic_tb printed $false_locks false and $missed_locks missed locks but [llength $misses] MISS lines"
}

set reset_output [simulate reset_tb]
set unknowns [read_count reset_tb $reset_output reset_unknowns]

# The failed checks and the false and missed locks go to stderr, so that only the figures are
# read from stdout.
foreach line [concat $failed $misses] {
    puts stderr $line
}
puts "failures = $failures"
puts "false_locks = $false_locks"
puts "missed_locks = $missed_locks"
puts "reset_unknowns = $unknowns"
