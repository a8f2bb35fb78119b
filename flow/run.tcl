set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow lib report.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail_of {path {count 20}} {
    if {[catch {flow_report::read_file $path} text]} {
        return ""
    }
    return [join [lrange [split [string trimright $text] \n] end-[expr {$count - 1}] end] \n]
}

# ENVIRONMENT
# Yosys's abc hangs where TERM is unset or dumb, or where TMPDIR is a long path.
set ::env(TMPDIR) /tmp
if {![info exists ::env(TERM)] || $::env(TERM) in {"" dumb}} {
    set ::env(TERM) xterm
}

foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found on PATH"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
if {![file readable [file join $::env(FLOW_HOME) Makefile]]} {
    fail "no flow Makefile in $::env(FLOW_HOME)"
}

# The leakage is taken from the kit's hottest fast Liberty, which the flow itself does not use.
set leakage_lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ff_100C_1v95.lib]
set leakage_volts 1.95
if {![file readable $leakage_lib]} {
    fail "cannot read the leakage Liberty $leakage_lib"
}

set config [file join $root flow config.mk]
set sdc [file join $root flow sequencer.sdc]
set work [file join $root build flow]
set make_args [list -C $::env(FLOW_HOME) --no-print-directory DESIGN_CONFIG=$config WORK_HOME=$work]

# Folders and Liberty files are asked of the flow, so they are named in config.mk only.
proc flow_variable {name} {
    global make_args
    if {[catch {exec make {*}$make_args print-$name 2>@1} output]} {
        fail "cannot read $name from the flow:\n$output"
    }
    if {![regexp -line "^$name: (.*)\$" $output -> value] || [string trim $value] eq ""} {
        fail "the flow gives no $name"
    }
    return [string trim $value]
}

# FLOW
# ORFS rebuilds only what is older than its inputs and does not track config.mk or the SDC, so
# every run starts from an empty folder.
file delete -force $work
file mkdir $work
set flow_log [file join $work flow.log]
if {[catch {exec make {*}$make_args >$flow_log 2>@1}]} {
    fail "the flow failed, see $flow_log\n[tail_of $flow_log]"
}

set results [flow_variable RESULTS_DIR]
set reports [flow_variable REPORTS_DIR]
set logs [flow_variable LOG_DIR]
set libraries [dict create slow [flow_variable SLOW_LIB_FILES] fast [flow_variable FAST_LIB_FILES]]

set odb [file join $results 6_final.odb]
set spef [file join $results 6_final.spef]
foreach path [list $odb $spef [file join $results 6_final.gds]] {
    if {![file readable $path]} {
        fail "the flow wrote no $path"
    }
}
dict for {corner lib} $libraries {
    if {[llength $lib] != 1 || ![file readable $lib]} {
        fail "cannot read the $corner Liberty $lib"
    }
}

# MEASUREMENT SESSIONS
set measure [file join $work measure]
file mkdir $measure

proc openroad_session {name script} {
    global measure
    set path [file join $measure $name.tcl]
    set log [file join $measure $name.log]
    set channel [open $path w]
    puts $channel $script
    puts $channel "puts \"session complete\""
    close $channel
    if {[catch {exec openroad -no_init -no_splash -exit $path >$log 2>@1}]} {
        fail "openroad failed in $path, see $log\n[tail_of $log]"
    }
    set text [flow_report::read_file $log]
    if {![regexp -line {^session complete$} $text]} {
        fail "openroad stopped early in $path, see $log"
    }
    return $text
}

proc figure {what script} {
    if {[catch {uplevel 1 $script} value]} {
        fail "$what: $value"
    }
    return $value
}

# VIOLATIONS
set drc_report [file join $reports 5_route_drc.rpt]
set route_log [file join $logs 5_2_route.log]
set drc [figure "routing DRC" {flow_report::drc_count [flow_report::read_file $drc_report]}]
set logged [figure "route log" {flow_report::route_log_violations [flow_report::read_file $route_log]}]
if {$drc != $logged} {
    fail "$drc_report lists $drc violations but the router's last iteration left $logged"
}

set antenna_log [openroad_session antenna [subst {
read_db [list $odb]
check_antennas -report_file [list [file join $measure antenna.rpt]]
}]]
set antennas [figure "antenna check" {flow_report::antenna_nets $antenna_log}]

# SLACK
# Parasitics are the flow's own OpenRCX extraction of the routed design (6_final.spef). The SDC
# is read afresh with the tree built, so its port delays count from this corner's mean clock
# arrival, and the SPEF is read again after it because set_load is timed wrongly until then.
set slack {}
dict for {corner lib} $libraries {
    set text [openroad_session $corner [subst {
read_db [list $odb]
read_liberty [list $lib]
read_spef [list $spef]
set ::clock_tree_built 1
read_sdc [list $sdc]
read_spef [list $spef]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_cmd_units -time ns
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
}]]
    dict set slack setup $corner [figure "$corner setup slack" {flow_report::worst_slack $text max}]
    dict set slack hold $corner [figure "$corner hold slack" {flow_report::worst_slack $text min}]
}

# LEAKAGE
set text [openroad_session leakage [subst {
read_db [list $odb]
read_liberty [list $leakage_lib]
report_power -digits 6
}]]
set leakage [figure "leakage" {flow_report::leakage_ua $text $leakage_volts}]

# FIGURES
puts "violations = [expr {$drc + $antennas}]"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [dict get $slack setup $corner]"
    puts "hold_slack_${corner}_ns = [dict get $slack hold $corner]"
}
puts "leakage_ua = [format %.4g $leakage]"
