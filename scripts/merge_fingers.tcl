namespace eval merge {}

# A SPICE number, with its scale suffix (1.709k, 0.5u).
proc merge::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]} {
        error "merge: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return $mantissa
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# PARALLEL FINGERS
# Devices merge only when model, terminals in the same order, w and l all agree. The merged
# instance takes m = the finger count and the mean of ad, as, pd and ps, because Magic puts the
# whole area of a shared diffusion on one finger and none on the others.
proc merge::netlist {text} {
    set order {}
    set groups [dict create]
    set out {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x\S*\s} $line]} {
            lappend out [list line $line]
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set params [dict create]
        set nets {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> name value]} {
                if {[catch {merge::number $value} value]} {
                    error "merge: parameter '$word' is not a number in: $line"
                }
                dict set params [string tolower $name] $value
            } elseif {[dict size $params]} {
                error "merge: a net follows the parameters in: $line"
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        if {[regexp {fet} $model] && [llength $nets] != 4} {
            error "merge: a transistor needs four nets in: $line"
        }
        if {![dict exists $params w] || ![dict exists $params l]} {
            error "merge: no w or l in: $line"
        }
        set count [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        set key [list $model $nets [dict get $params w] [dict get $params l]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create count 0 sums {}]
            lappend out [list group $key]
        }
        set group [dict get $groups $key]
        dict incr group count $count
        foreach name {ad as pd ps} {
            if {[dict exists $params $name]} {
                set sums [dict get $group sums]
                set sum [expr {[dict exists $sums $name] ? [dict get $sums $name] : 0.0}]
                dict set group sums $name [expr {$sum + $count * [dict get $params $name]}]
            }
        }
        dict set groups $key $group
    }

    set index 0
    set result {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        lassign $value model nets w l
        set group [dict get $groups $value]
        set count [dict get $group count]
        set line "X$index [join $nets] $model"
        dict for {name sum} [dict get $group sums] {
            append line [format " %s=%.6g" $name [expr {$sum / $count}]]
        }
        append line " w=$w l=$l"
        if {$count != 1} {
            append line [format " m=%g" $count]
        }
        lappend result $line
        incr index
    }
    return [join $result \n]
}

proc merge::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh scripts/merge_fingers.tcl IN.spice OUT.spice"
    }
    lassign $argv in out
    set channel [open $in r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt } $text]} {
        error "merge: $in holds no subcircuit"
    }
    set merged [merge::netlist $text]
    set channel [open $out w]
    puts -nonewline $channel $merged
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {[catch {merge::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
