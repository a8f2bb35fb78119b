set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# RUN FOLDERS
# The spec folder of a `signoff run` (or `signoff sim`) that holds the burst, system, model and
# wake benches' runs.
set runs [lindex $argv 0]
if {$runs eq ""} {
    set runs build/signoff/duiker_beam/spec
}
set inputs {}
foreach corner {tt ss_cold ff_hot} {
    lappend inputs [file join $runs burst $corner burst.dat] [file join $runs model $corner model_sweep.txt] \
        [file join $runs wake $corner wake.dat]
}
# signoff run names the system run's folder tt_code_offset_8, and signoff sim tt_code_offset_8.0.
set system {}
foreach folder [glob -nocomplain -directory [file join $runs system] -type d *] {
    if {[regexp {/tt_code_offset_8(\.0)?$} $folder]} {
        lappend system $folder
    }
}
if {[llength $system] != 1} {
    fail "expected one system run at tt from codes 8 LSB high under [file join $runs system], found [llength $system]"
}
set system [lindex $system 0]
lappend inputs [file join $system system.dat] [file join $system post.log]
foreach path $inputs {
    if {![file readable $path] || [file size $path] == 0} {
        fail "no run record $path"
    }
}
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed (make plot-tools)"
}

# PLOTS
# gnuplot only warns about a data file that it cannot read or that gives no points, so its
# warnings fail the script.
if {[catch {exec gnuplot -e "runs='$runs'; system_run='$system'; out='doc'" scripts/plots.gp 2>@1} output] || [regexp -nocase {warning|error} $output]} {
    fail "gnuplot failed:\n$output"
}
foreach plot {burst_edges calibration_window model_temperature wake} {
    set path [file join doc $plot.png]
    if {[file size $path] > 200000} {
        fail "$path is [file size $path] bytes, over 200 KB"
    }
    puts "plots: wrote $path ([file size $path] bytes)"
}
