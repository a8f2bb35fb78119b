set root [file normalize [file join [file dirname [info script]] ..]]
set out_dir [file join $root build rtl]
set cells {sky130_fd_sc_hd__buf_2}

proc fail {message} {
    puts stderr "build_rtl: $message"
    exit 1
}

# TOOLS AND KIT
if {[auto_execok iverilog] eq ""} {
    fail "iverilog not found on PATH"
}
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit_cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
if {![file readable $kit_cells]} {
    fail "cannot read $kit_cells"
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

# KIT CELLS
# The cells are copied out of the installed kit at build time, so the
# repository never holds kit files.
if {[catch {open $kit_cells r} channel]} {
    fail "cannot open $kit_cells: $channel"
}
set kit_text [read $channel]
close $channel

set extracted "* [join $cells {, }] from $kit_cells\n"
foreach cell $cells {
    set inside 0
    set found 0
    foreach line [split $kit_text \n] {
        if {!$inside && [regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            set found 1
        }
        if {$inside} {
            append extracted $line \n
            if {[regexp -nocase {^\.ends} $line]} {
                set inside 0
                append extracted \n
                break
            }
        }
    }
    if {!$found} {
        fail "cell $cell not found in $kit_cells"
    }
    if {$inside} {
        fail "cell $cell has no .ends in $kit_cells"
    }
}

set cells_file [file join $out_dir sc_hd_cells.spice]
if {[catch {
    set channel [open $cells_file w]
    puts -nonewline $channel $extracted
    close $channel
} message]} {
    fail "cannot write $cells_file: $message"
}

puts "build_rtl: wrote $image and $cells_file"
