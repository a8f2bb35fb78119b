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
# The kind, from the text of a configuration followed by that of the file it includes.
proc ci_time::kind {text} {
    if {[regexp -line {^kind\s*=\s*"(\w+)"} $text -> kind]} {
        return $kind
    }
    error "ci_time: the configuration names no kind"
}

# The text of the file that a configuration includes, or nothing.
proc ci_time::included {text folder} {
    if {![regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        return ""
    }
    set path [file join [file dirname $folder] $included]
    if {![file readable $path]} {
        set path [file join $folder [file tail $included]]
    }
    return [read_file $path]
}

proc ci_time::benches {text} {
    set names {}
    foreach block [regexp -all -inline -indices -line {^\[\[bench\]\]\s*$} $text] {
        set rest [string range $text [lindex $block 1] end]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $rest -> name]} {
            error "ci_time: a bench has no name"
        }
        lappend names $name
    }
    return $names
}

# The value of each fault's fails key, in the order of the file.
proc ci_time::fault_targets {text} {
    set targets {}
    foreach block [split_blocks $text fault] {
        if {![regexp -line {^fails\s*=\s*"([^"]+)"} $block -> target]} {
            error "ci_time: a fault has no fails key"
        }
        lappend targets $target
    }
    return $targets
}

# The bench of a row and the number of runs it takes: its corners (every corner of the
# configuration unless it names some) times the values of each list in its at key.
proc ci_time::row_runs {text row corner_count} {
    foreach block [split_blocks $text spec] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name] || $name ne $row} continue
        if {![regexp -line {^figure\s*=\s*"(\w+)\.\w+"} $block -> bench]} {
            error "ci_time: row $row has no bench figure"
        }
        set runs $corner_count
        if {[regexp -line {^corners\s*=\s*\[([^\]]*)\]} $block -> corners]} {
            set runs [llength [regexp -all -inline {"[^"]+"} $corners]]
        }
        if {[regexp -line {^at\s*=\s*\{(.*)\}} $block -> points]} {
            foreach {-> values} [regexp -all -inline {\[([^\]]*)\]} $points] {
                set runs [expr {$runs * [llength [split $values ,]]}]
            }
        }
        return [list $bench $runs]
    }
    error "ci_time: no row $row"
}

proc ci_time::corner_count {text} {
    return [regexp -all -line {^\[\[corner\]\]\s*$} $text]
}

# The text of every block of a kind, from its header to the next header of any kind.
proc ci_time::split_blocks {text kind} {
    set blocks {}
    set lines [split $text \n]
    set inside 0
    foreach line $lines {
        if {[regexp {^\[\[?(\w+)\]\]?\s*$} $line -> header]} {
            if {$inside} {lappend blocks $current}
            set inside [expr {$header eq $kind}]
            set current ""
            continue
        }
        if {$inside} {append current $line \n}
    }
    if {$inside} {lappend blocks $current}
    return $blocks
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
