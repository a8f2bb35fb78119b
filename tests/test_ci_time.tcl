package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib ci_time.tcl]

set log [ci_time::read_file [file join $root tests cases ci_log.txt]]

# CPU FROM /usr/bin/time
test cpu-known {user and system seconds are added} -body {
    ci_time::cpu_seconds "12.5 3.5\n"
} -result 16.0

test cpu-after-status {a failed command's status line is skipped} -body {
    ci_time::cpu_seconds "Command exited with non-zero status 1\n40.25 0.75\n"
} -result 41.0

test cpu-garbled {a file without two numbers fails} -body {
    ci_time::cpu_seconds "Command terminated by signal 9\n"
} -returnCodes error -match glob -result {*no user and system time*}

# CI LOG
test stages-known {wall time of each configuration and of its stages} -body {
    ci_time::stages $log
} -result {{bias_stage {whole configuration} 61} {bias_stage pex 4} {bias_stage lvs 5} {bias_stage drc 12} {duiker_beam {whole configuration} 1505} {duiker_beam spec 1207} {duiker_beam faults 290}}

test stages-missing {a log without the configurations' wall times fails} -body {
    ci_time::stages "PASS  spec  2 of 2 items passed, 4 s\n"
} -returnCodes error -match glob -result {*no configuration*}

test times-known {the shell's and its children's user and system time, in that order} -body {
    lassign [ci_time::shell_times $log] user system
    list [expr {abs($user - 9030.12) < 1e-6}] [expr {abs($system - 300.05) < 1e-6}]
} -result {1 1}

test times-missing {a log cut before the times fails} -body {
    ci_time::shell_times "tests: 1 passed, 0 failed\n"
} -returnCodes error -match glob -result {*times*}

# CONFIGURATIONS
test benches-in-order {bench names in the order of the file} -body {
    ci_time::benches "\[\[bench\]\]\nname = \"burst\"\ndeck = \"b.spice\"\n\n\[\[spec\]\]\nname = \"x\"\n\n\[\[bench\]\]\nname = \"wake\"\n"
} -result {burst wake}

test benches-unnamed {a bench without a name fails} -body {
    ci_time::benches "\[\[bench\]\]\ndeck = \"b.spice\"\n"
} -returnCodes error -match glob -result {*no name*}

set config_text {
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"
[[corner]]
name = "ff_hot"

[[spec]]
name = "lock_mean"
figure = "system.mon_error_pct"
at = {code_offset = [-8, 8]}

[[spec]]
name = "burst_on_20mhz"
figure = "burst.t_on_ns"
at = {rate_mhz = 20, vcm = 1.2}

[[spec]]
name = "logic_bench"
figure = "logic.failures"
corners = ["tt"]

[[fault]]
name = "a"
patch = "a.patch"
fails = "spec:logic_bench"

[[fault]]
name = "b"
fails = "lvs"
}

test faults-targets {each fault's target in order} -body {
    ci_time::fault_targets $config_text
} -result {spec:logic_bench lvs}

test faults-no-target {a fault without fails fails} -body {
    ci_time::fault_targets "\[\[fault\]\]\nname = \"a\"\n"
} -returnCodes error -match glob -result {*no fails*}

test corners-counted {corners of the configuration} -body {
    ci_time::corner_count $config_text
} -result 3

test row-runs-lists {a list in at multiplies the corners} -body {
    ci_time::row_runs $config_text lock_mean 3
} -result {system 6}

test row-runs-scalars {scalars in at add no runs} -body {
    ci_time::row_runs $config_text burst_on_20mhz 3
} -result {burst 3}

test row-runs-corners {a row's own corners replace the configuration's} -body {
    ci_time::row_runs $config_text logic_bench 3
} -result {logic 1}

test row-runs-missing {an unknown row fails} -body {
    ci_time::row_runs $config_text no_such_row 3
} -returnCodes error -match glob -result {*no row no_such_row*}

test kind-own {a configuration's own kind} -body {
    ci_time::kind "kind = \"analog\"\nkit = \"sky130\"\n"
} -result analog

test kind-included {the kind of the included limits file} -body {
    cd $root
    set text "include = \"signoff/duiker_beam.limits.toml\"\n"
    ci_time::kind "$text\n[ci_time::included $text signoff]"
} -result models

test kind-missing {a configuration with no kind fails} -body {
    ci_time::kind "kit = \"sky130\"\n"
} -returnCodes error -match glob -result {*no kind*}

# RUN FOLDERS
test runs-counted {one folder a run} -body {
    set folder [file join [temporaryDirectory] ci_time_runs]
    foreach run {tt ss_cold ff_hot} {file mkdir [file join $folder spec burst $run]}
    set count [ci_time::run_count $folder burst]
    file delete -force $folder
    set count
} -result 3

test runs-none {a bench that left no run fails} -body {
    ci_time::run_count [file join [temporaryDirectory] ci_time_none] burst
} -returnCodes error -match glob -result {*no runs*}

cleanupTests
