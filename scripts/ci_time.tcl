set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib ci_time.tcl]

proc fail {message} {
    puts stderr "ci_time: $message"
    exit 1
}

# ARGUMENTS
# ci_time.tcl [--project FOLDER] [--log CI_LOG] [--before FOLDER] [--out FILE] [--jobs N]
#             [--cores N] [--reuse 1]
set project $root
set log ""
set before ""
set out [file join $root doc runs ci_time.txt]
set jobs_at_once ""
set job_cores 1
set reuse 0
if {[llength $argv] % 2} {
    fail "options come in pairs: $argv"
}
foreach {option value} $argv {
    switch -- $option {
        --project {set project [file normalize $value]}
        --log {set log [file normalize $value]}
        --before {set before [file normalize $value]}
        --out {set out [file normalize $value]}
        --jobs {set jobs_at_once $value}
        --cores {set job_cores $value}
        --reuse {set reuse $value}
        default {fail "unknown option $option"}
    }
}
foreach {name value} [list --jobs $jobs_at_once --cores $job_cores] {
    if {$value ne "" && (![string is integer -strict $value] || $value < 1)} {
        fail "$name takes a whole number of at least 1, not $value"
    }
}
foreach tool {signoff /usr/bin/time nproc git} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed (Debian's time package gives /usr/bin/time)"
    }
}
cd $project

# JOBS
# Every bench of every configuration runs alone through signoff sim over all the corners, points
# and samples that its rows need, and the drawn checks through signoff run --only. By default the
# jobs share the machine's cores, one simulation each at a time. Faults are not run, because
# signoff run --only faults first runs the whole specification on a clean copy. A fault reruns
# its row at each of the row's corners, so its CPU is estimated from its bench's CPU a run.
set jobs {}
foreach config [lsort [glob -nocomplain [file join signoff *.toml]]] {
    if {[string match *.limits.toml $config]} continue
    set text [ci_time::read_file $config]
    set name [file rootname [file tail $config]]
    set texts($name) "$text\n[ci_time::included $text [file dirname $config]]"
    set kind [ci_time::kind $texts($name)]
    foreach bench [ci_time::benches $text] {
        lappend jobs [list $name $bench sim [list signoff sim $config $bench -j $job_cores]]
    }
    if {$kind eq "analog"} {
        lappend jobs [list $name "drc, lvs, pex" run [list signoff run $config --only drc,lvs,pex -j $job_cores]]
    }
    set faults($name) [ci_time::fault_targets $text]
}
if {![llength $jobs]} {
    fail "no configuration in $project/signoff"
}

set work [file join $project build ci_time]
if {!$reuse} {
    file delete -force $work
}
file mkdir $work
set commit [exec git rev-parse --short HEAD]
set dirty [expr {[exec git status --porcelain --untracked-files=no] eq "" ? "" : " with uncommitted changes"}]
set cores [exec nproc]
if {$jobs_at_once eq ""} {
    set jobs_at_once [expr {max(1, $cores / $job_cores)}]
}
set running 0
set waiting {}
set results {}

proc job_name {config label} {
    return [string map {{ } {} , _} "$config.$label"]
}

proc finish {name channel} {
    global running results work
    if {[gets $channel line] >= 0 || ![eof $channel]} return
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    if {$failed} {
        puts stderr "ci_time: $name did not finish cleanly: [lindex [split $message \n] end]"
    }
    dict set results $name $failed
    incr running -1
}

proc start {name command} {
    global running work
    set channel [open "|/usr/bin/time -f {%U %S} -o [file join $work $name.time] $command --out [file join $work $name] 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $name $channel]
    incr running
}

foreach job $jobs {
    lassign $job config label kind command
    set name [job_name $config $label]
    if {$reuse && [file exists [file join $work $name.time]]} {
        dict set results $name 0
    } else {
        lappend waiting $name $command
    }
}
set measured [expr {[llength $waiting] / 2}]
while {[dict size $results] < [llength $jobs]} {
    while {$running < $jobs_at_once && [llength $waiting]} {
        start {*}[lrange $waiting 0 1]
        set waiting [lrange $waiting 2 end]
    }
    vwait running
}
if {$measured} {
    set channel [open [file join $work commit.txt] w]
    puts $channel "$commit$dirty, with $job_cores simulation(s) at a time in each job"
    close $channel
}

# TABLE
# Seconds and runs of one job in a measured folder.
proc measured {folder name kind label} {
    set seconds [ci_time::cpu_seconds [ci_time::read_file [file join $folder $name.time]]]
    set runs [expr {$kind eq "sim" ? [ci_time::run_count [file join $folder $name] $label] : ""}]
    return [list $seconds $runs]
}

proc minutes {seconds} {
    return [format %.1f [expr {$seconds / 60.0}]]
}

# Faults of one configuration from the CPU a run of each bench, as seconds and runs.
proc fault_estimate {config per_run drawn} {
    global faults texts
    set seconds 0.0
    set runs 0
    set corners [ci_time::corner_count $texts($config)]
    foreach target $faults($config) {
        if {[regexp {^spec:(\w+)$} $target -> row]} {
            lassign [ci_time::row_runs $texts($config) $row $corners] bench count
            set seconds [expr {$seconds + $count * [dict get $per_run $config $bench]}]
            incr runs $count
        } elseif {[dict exists $drawn $config]} {
            set seconds [expr {$seconds + [dict get $drawn $config]}]
        } else {
            fail "no estimate for the fault target $target of $config"
        }
    }
    return [list $seconds $runs]
}

set folders [list $work]
if {$before ne ""} {
    lappend folders $before
    set before_commit [string trim [ci_time::read_file [file join $before commit.txt]]]
}
set table {}
set totals {}
foreach folder $folders {
    set per_run [dict create]
    set drawn [dict create]
    set total_seconds 0.0
    set total_runs 0
    foreach job $jobs {
        lassign $job config label kind command
        set name [job_name $config $label]
        lassign [measured $folder $name $kind $label] seconds runs
        dict set table $config $label $folder [list $seconds $runs]
        if {$runs ne ""} {
            dict set per_run $config $label [expr {$seconds / $runs}]
            incr total_runs $runs
        } else {
            dict set drawn $config $seconds
        }
        set total_seconds [expr {$total_seconds + $seconds}]
    }
    foreach config [lsort [array names faults]] {
        if {![llength $faults($config)]} continue
        lassign [fault_estimate $config $per_run $drawn] seconds runs
        dict set table $config "faults ([llength $faults($config)]), estimated" $folder [list $seconds $runs]
        set total_seconds [expr {$total_seconds + $seconds}]
        incr total_runs $runs
    }
    dict set totals $folder [list $total_seconds $total_runs]
}

set lines {}
lappend lines "CPU time of the CI run, by bench"
lappend lines ""
lappend lines "Generated by scripts/ci_time.tcl (make ci-time) on commit $commit$dirty, on a machine with $cores cores."
lappend lines "Each bench ran alone through signoff sim over every corner, point and sample of its rows, with"
lappend lines "$job_cores simulation(s) at a time and up to $jobs_at_once such jobs side by side; [expr {[llength $jobs] - $measured}] of [llength $jobs] jobs"
lappend lines "were taken from an earlier measurement of the same tree. CPU is user plus system time. A fault"
lappend lines "reruns its row at each of the row's corners, and its CPU is estimated from its bench's CPU a run."
lappend lines ""
set header {Configuration Bench Runs {CPU (min)}}
if {$before ne ""} {
    lappend lines "The before columns come from the same measurement of commit $before_commit."
    lappend lines ""
    lappend header {Runs before} {CPU before (min)}
}
lappend lines [ci_time::table_row $header]
lappend lines [ci_time::table_row [lrepeat [llength $header] ---]]
dict for {config labels} $table {
    dict for {label measures} $labels {
        set cells [list $config $label]
        foreach folder $folders {
            lassign [dict get $measures $folder] seconds runs
            lappend cells $runs [minutes $seconds]
        }
        lappend lines [ci_time::table_row $cells]
    }
}
set cells {total ""}
foreach folder $folders {
    lassign [dict get $totals $folder] seconds runs
    lappend cells $runs [minutes $seconds]
}
lappend lines [ci_time::table_row $cells]

if {$log ne ""} {
    set text [ci_time::read_file $log]
    lappend lines "" "Wall time of the clean-clone CI run in [file tail $log]" ""
    lappend lines [ci_time::table_row {Configuration Stage {Wall (s)}}]
    lappend lines [ci_time::table_row {--- --- ---}]
    foreach entry [ci_time::stages $text] {
        lappend lines [ci_time::table_row $entry]
    }
    lassign [ci_time::shell_times $text] user system
    lappend lines "" [format "Whole run: %.1f CPU minutes (user %.1f, system %.1f), from the shell's times." \
        [expr {($user + $system) / 60.0}] [expr {$user / 60.0}] [expr {$system / 60.0}]]
}

set channel [open $out w]
puts $channel [join $lines \n]
close $channel
puts "ci_time: wrote $out"
