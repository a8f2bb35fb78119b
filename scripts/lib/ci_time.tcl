namespace eval ci_time {}

proc ci_time::read_file {path} {
    if {![file readable $path]} {
        error "ci_time: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# CONFIGURATIONS
# The kind comes from the configuration or from the file it includes.
proc ci_time::kind {text folder} {
    if {[regexp -line {^kind\s*=\s*"(\w+)"} $text -> kind]} {
        return $kind
    }
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set path [file join [file dirname $folder] $included]
        if {![file readable $path]} {
            set path [file join $folder [file tail $included]]
        }
        if {[regexp -line {^kind\s*=\s*"(\w+)"} [read_file $path] -> kind]} {
            return $kind
        }
    }
    error "ci_time: the configuration names no kind"
}

proc ci_time::benches {text} {
    set names {}
    foreach block [lrange [regexp -all -inline -indices -line {^\[\[bench\]\]\s*$} $text] 0 end] {
        set rest [string range $text [lindex $block 1] end]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $rest -> name]} {
            error "ci_time: a bench has no name"
        }
        lappend names $name
    }
    return $names
}

proc ci_time::fault_count {text} {
    return [regexp -all -line {^\[\[fault\]\]\s*$} $text]
}

# MEASURES
# Seconds of user plus system time from the file that /usr/bin/time -f "%U %S" wrote.
proc ci_time::cpu_seconds {text} {
    set last ""
    foreach line [split [string trim $text] \n] {
        if {[regexp {^\s*([0-9.]+)\s+([0-9.]+)\s*$} $line -> user system]} {
            set last [expr {$user + $system}]
        }
    }
    if {$last eq ""} {
        error "ci_time: no user and system time in '[string trim $text]'"
    }
    return $last
}

# Run folders that signoff sim left for a bench, one for each corner, point and sample.
proc ci_time::run_count {folder bench} {
    set runs [glob -nocomplain -types d [file join $folder spec $bench *]]
    if {![llength $runs]} {
        error "ci_time: no runs of $bench in $folder"
    }
    return [llength $runs]
}

# CI LOG
# Each configuration's wall time from the test script's headers, and the stage lines that
# signoff prints under it.
proc ci_time::stages {text} {
    set entries {}
    set config ""
    foreach line [split $text \n] {
        if {[regexp {^signoff run signoff/(\S+)\.toml \((\d+) s\)$} $line -> config seconds]} {
            lappend entries [list $config "whole configuration" $seconds]
        } elseif {$config ne "" && [regexp {^(PASS|FAIL|OPEN)\s+(\w+)\s+.*, (\d+) s$} $line -> verdict stage seconds]} {
            lappend entries [list $config $stage $seconds]
        }
    }
    if {![llength $entries]} {
        error "ci_time: the log holds no configuration's wall time"
    }
    return $entries
}

# User and system seconds of bash's times, the shell's line and its children's added.
proc ci_time::shell_times {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [string trim $line] -> um us sm ss]} {
            lappend found [list [expr {60 * $um + $us}] [expr {60 * $sm + $ss}]]
        }
    }
    if {[llength $found] < 2} {
        error "ci_time: the log does not end with the shell's times"
    }
    lassign [lindex $found end-1] shell_user shell_system
    lassign [lindex $found end] user system
    return [list [expr {$shell_user + $user}] [expr {$shell_system + $system}]]
}

proc ci_time::table_row {cells} {
    return "| [join $cells { | }] |"
}
