set root [file normalize [file join [file dirname [info script]] ..]]
set out_dir [file join $root build rtl]

proc fail {message} {
    puts stderr "build_rtl: $message"
    exit 1
}

# TOOLS
if {[auto_execok iverilog] eq ""} {
    fail "iverilog not found on PATH"
}
if {[catch {file mkdir $out_dir} message]} {
    fail "cannot create $out_dir: $message"
}

# RTL
set sources [list [file join $root rtl sequencer.sv] [file join $root rtl sequencer_cosim.sv]]
set image [file join $out_dir sequencer.vvp]
file delete -force $image
if {[catch {exec iverilog -g2012 -Wall -o $image -s sequencer_cosim {*}$sources 2>@1} message]} {
    fail "iverilog failed:\n$message"
}
if {$message ne ""} {
    puts $message
}
if {![file exists $image]} {
    fail "iverilog wrote no $image"
}

puts "build_rtl: wrote $image"
