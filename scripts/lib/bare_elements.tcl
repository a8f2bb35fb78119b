namespace eval bare {
    # Resistors, capacitors, inductors, sources, controlled sources, switches, lines, XSPICE
    variable letters {R C L K V I B E F G H S W T O U A}
}

proc bare::read_file {path} {
    if {![file readable $path]} {
        error "bare: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# LOGICAL LINES
# Continuation lines join the line before; comments and blank lines go.
proc bare::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "bare: a continuation line opens the netlist"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Every element of a netlist that is not a subcircuit call, as {subcircuit name nodes...}.
proc bare::elements {text} {
    variable letters
    set found {}
    set subckt ""
    set seen 0
    foreach line [bare::lines $text] {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$subckt ne ""} {
                error "bare: .subckt [lindex $words 1] opens inside $subckt"
            }
            set subckt [lindex $words 1]
            set seen 1
            continue
        }
        if {$first eq ".ends"} {
            if {$subckt eq ""} {
                error "bare: .ends without .subckt"
            }
            set subckt ""
            continue
        }
        if {[string index $first 0] eq "."} continue
        if {$subckt eq ""} {
            error "bare: [lindex $words 0] stands outside any subcircuit"
        }
        if {[string toupper [string index $first 0]] in $letters} {
            lappend found [list $subckt {*}[lrange $words 0 2]]
        }
    }
    if {$subckt ne ""} {
        error "bare: .subckt $subckt is never closed"
    }
    if {!$seen} {
        error "bare: the netlist holds no subcircuit"
    }
    return $found
}

# ALLOWED ELEMENTS
# Wire-load estimates (Cw_) stand for routes that are not drawn yet, and bias_gen's Cref for the
# IREF pin and its route.
proc bare::allowed {element} {
    lassign $element subckt name
    if {[string match Cw_* $name]} {
        return 1
    }
    return [expr {$subckt eq "bias_gen" && $name eq "Cref" && [lindex $element 2] eq "IREF"}]
}

# The elements of the files that are neither kit devices nor allowed, as {file subcircuit name}.
proc bare::check {files} {
    if {![llength $files]} {
        error "bare: no netlist to read"
    }
    set faults {}
    foreach path $files {
        set elements [bare::elements [bare::read_file $path]]
        foreach element $elements {
            if {![bare::allowed $element]} {
                lappend faults [list [file tail $path] {*}[lrange $element 0 1]]
            }
        }
    }
    return $faults
}
