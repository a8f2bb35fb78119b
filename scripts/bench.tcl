if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/bench.tcl BENCH CORNER \[NAME=VALUE ...\]"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
lassign $argv bench corner
set command [list signoff sim signoff/duiker_beam.toml $bench --corner $corner]
foreach setting [lrange $argv 2 end] {
    if {![regexp {^\w+=\S+$} $setting]} {
        puts stderr "bench: '$setting' is not NAME=VALUE"
        exit 2
    }
    lappend command --at $setting
}
exit [catch {exec {*}$command >@stdout 2>@stderr}]
