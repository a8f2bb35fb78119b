load bias_stage

# METAL WIDTHS
# The PDK's tech LEF (sky130_fd_sc_hd) allows an average of 2.8 mA/um on met1 and met2, 6.8 mA/um
# on met3 and met4, 0.29 mA a via1 cut and 0.48 mA a via2 or via3 cut, at Tj 90 C. Every path is
# drawn for at least twice its current. The OUT and OUTB plates carry the whole output (15.75 mA)
# where they leave the top edge, so each needs 4.7 um of met4 there.

# Half width; x below is taken from the block's axis of symmetry.
set axis 17.1
set top 57.0

# Centre of the met3 tracks that collect the gate bars at each side
set edge 16.6

proc um {value} {
    format %.3fum $value
}

proc rect {layer x1 y1 x2 y2} {
    global axis
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    box values [um [expr {$axis + $x1}]] [um $y1] [um [expr {$axis + $x2}]] [um $y2]
    paint $layer
}

proc pin {name layer x y} {
    global axis ports
    box values [um [expr {$axis + $x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$axis + $x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name center $layer
    port make [incr ports]
}

# One generated device, centred on (x, y); flip holds x, y or both.
proc device {name type x y nf w l {flip ""}} {
    global axis
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $w l $l nf $nf m 1 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$axis + $x - ($x2 - $x1) / 400.0}]] [um [expr {$y - ($y2 - $y1) / 400.0}]]
    if {[string match *x* $flip]} {sideways}
    if {[string match *y* $flip]} {upsidedown}
    select clear
}

# Strip i of an array, counted from the inner end, on side -1 (left) or 1 (right)
proc strip {side inner pitch i} {
    expr {$side * ($inner + $i * $pitch)}
}

# Via1 from a source or drain strip onto a met2 strap. The strip is widened under the via,
# because via1 needs its met1 enclosure along the whole of one pair of sides.
proc drop {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
}

# Extent of a strap over the strips in xs
proc span {xs} {
    set xs [lsort -real $xs]
    list [expr {[lindex $xs 0] - 0.13}] [expr {[lindex $xs end] + 0.13}]
}

# Met2 strap over the strips in xs, with a via1 on each
proc strap {xs y1 y2} {
    lassign [span $xs] x1 x2
    rect m2 $x1 $y1 $x2 $y2
    foreach x $xs {drop $x $y1 $y2}
}

# Via2 where a met3 track of centre x and half width half crosses a strap
proc tie {x half y1 y2 sx1 sx2} {
    set x1 [expr {max($x - $half + 0.05, $sx1)}]
    set x2 [expr {min($x + $half - 0.05, $sx2)}]
    if {$x2 - $x1 >= 0.28} {
        rect via2 $x1 [expr {$y1 + 0.045}] $x2 [expr {$y2 - 0.045}]
    }
}

# Gate bar end: via1 and via2 onto the met3 edge track at x
proc bar_end {x y1 y2} {
    set yc [expr {($y1 + $y2) / 2.0}]
    rect m1 [expr {$x - 0.2}] [expr {$yc - 0.13}] [expr {$x + 0.2}] [expr {$yc + 0.13}]
    rect via1 [expr {$x - 0.15}] [expr {$yc - 0.13}] [expr {$x + 0.15}] [expr {$yc + 0.13}]
    rect m2 [expr {$x - 0.25}] [expr {$yc - 0.185}] [expr {$x + 0.25}] [expr {$yc + 0.185}]
    rect via2 [expr {$x - 0.15}] [expr {$yc - 0.14}] [expr {$x + 0.15}] [expr {$yc + 0.14}]
}

# Tap strip with contacts along its length
proc tap {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.15}] [expr {$yc - 0.085}] [expr {$x2 - 0.15}] [expr {$yc + 0.085}]
        rect li [expr {$x1 + 0.07}] [expr {$yc - 0.085}] [expr {$x2 - 0.07}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.15}] [expr {$xc + 0.085}] [expr {$y2 - 0.15}]
        rect li [expr {$xc - 0.085}] [expr {$y1 + 0.07}] [expr {$xc + 0.085}] [expr {$y2 - 0.07}]
    }
}

# ROWS
# Device centres. Steering rows S1 and S2 share their middle gate bar, as do cascode rows C1 and
# C2 and rows C3 and C4, so S2 is S1 upside down. The generator puts the gate pads 4.16 to 4.39 um
# from the centre of a tail device, 0.96 to 1.19 um on a steering device and 4.36 to 4.59 um on a
# cascode, and the bars below are drawn over them.
set yT 5.8
set yS1 12.8
set yS2 14.95
set yC {22.3 31.25 41.97 50.92}
set nfC {12 13 13 12}

# Inner strips, next to the replica stack on the axis
set innerT 1.715
set innerS 1.68
set innerC 1.485
set pitchT 0.49
set pitchS 0.48
set pitchC 0.99

# Met3 tracks on each side: A carries T up to the steering rows and OUT from the cascodes, B
# carries SO from the steering rows to the cascodes.
set tracksA {2.3 6.7 11.1}
set tracksB {4.5 8.9 13.3}
set half 0.6

# TAIL ROW
# 25 tail fingers on each side, a tied-off dummy at each outer end and the mirror diode on the
# axis, each in its own diffusion.
device xdiode sky130_fd_pr__nfet_01v8 0 $yT 1 8 0.2
foreach side {-1 1} name {xtailleft xtailright} flip {"" x} {
    device $name sky130_fd_pr__nfet_01v8 [expr {$side * ($innerT + 13 * $pitchT)}] $yT 26 8 0.2 $flip
}

set vss -0.245
set t {}
foreach side {-1 1} {
    set half_t {}
    for {set i 0} {$i <= 26} {incr i} {
        set x [strip $side $innerT $pitchT $i]
        if {$i % 2 == 1 || $i == 26} {lappend vss $x} else {lappend half_t $x}
    }
    lappend t $half_t

    # Dummy gate, source and drain onto the outer VSS strips
    set outer [strip $side $innerT $pitchT 26]
    set inner [strip $side $innerT $pitchT 25]
    rect m1 [expr {min($outer, $inner) - 0.13}] [expr {$yT - 4.39}] [expr {max($outer, $inner) + 0.13}] [expr {$yT + 4.0}]
}

foreach {y1 y2} {-3.85 -2.15 -1.85 -0.15} {
    strap $vss [expr {$yT + $y1}] [expr {$yT + $y2}]
}

# The lower T strap stops either side of the diode's drain, the upper one joins the two halves
foreach half_t $t {
    strap $half_t [expr {$yT + 0.15}] [expr {$yT + 1.85}]
}
strap [concat {*}$t] [expr {$yT + 2.15}] [expr {$yT + 3.85}]
foreach side {-1 1} half_t $t {
    foreach x $tracksA {
        tie [expr {$side * $x}] $half [expr {$yT + 0.15}] [expr {$yT + 1.85}] {*}[span $half_t]
        tie [expr {$side * $x}] $half [expr {$yT + 2.15}] [expr {$yT + 3.85}] {*}[span $half_t]
    }
}

# Gate bars; gate 24 is the last with a top pad, gate 23 the last with a bottom one
set xtop [expr {$innerT + 24.5 * $pitchT + 0.145}]
set xbottom [expr {$innerT + 23.5 * $pitchT + 0.145}]
rect m1 -$xtop [expr {$yT + 4.16}] $xtop [expr {$yT + 4.39}]
rect m1 -$xbottom [expr {$yT - 4.39}] $xbottom [expr {$yT - 4.16}]

# STEERING ROWS
# BONB drives the left half (steeron), BOFFB the right half (steeroff).
device xrepsteer sky130_fd_pr__nfet_01v8 0 $yS1 1 1.6 0.15
foreach row {1 2} y [list $yS1 $yS2] {
    foreach side {-1 1} part {left right} {
        set flip [expr {$side == 1 ? "x" : ""}]
        if {$row == 2} {append flip y}
        device xsteer$part$row sky130_fd_pr__nfet_01v8 [expr {$side * ($innerS + 12.5 * $pitchS)}] $y 25 1.6 0.15 $flip
    }
}

foreach row {1 2} y [list $yS1 $yS2] {
    # T sits in the half away from the shared gate bar. In S1 it stops either side of the
    # replica, in S2 it joins the two halves.
    set ylow [list [expr {$y - 0.75}] [expr {$y - 0.1}]]
    set yhigh [list [expr {$y + 0.1}] [expr {$y + 0.75}]]
    set yt [expr {$row == 1 ? $ylow : $yhigh}]
    set ys [expr {$row == 1 ? $yhigh : $ylow}]
    set t {}
    foreach side {-1 1} {
        set half_t {}
        set s {}
        for {set i 0} {$i <= 25} {incr i} {
            if {$i % 2 == 0} {lappend half_t [strip $side $innerS $pitchS $i]} else {lappend s [strip $side $innerS $pitchS $i]}
        }
        lappend t $half_t
        if {$row == 1} {strap $half_t {*}$yt}
        strap $s {*}$ys
        foreach x $tracksA {tie [expr {$side * $x}] $half {*}$yt {*}[span $half_t]}
        foreach x $tracksB {tie [expr {$side * $x}] $half {*}$ys {*}[span $s]}
    }
    if {$row == 2} {strap [concat {*}$t] {*}$yt}
}

# Gate bars out to the edge tracks, clear of the replica's gate on the axis
set xinner [expr {$innerS + 0.5 * $pitchS - 0.145}]
foreach yb [list [expr {$yS1 - 1.075}] [expr {$yS1 + 1.075}] [expr {$yS2 + 1.075}]] {
    foreach side {-1 1} {
        rect m1 [expr {$side * $xinner}] [expr {$yb - 0.115}] [expr {$side * ($edge + 0.18)}] [expr {$yb + 0.115}]
        bar_end [expr {$side * $edge}] [expr {$yb - 0.115}] [expr {$yb + 0.115}]
    }
}

# CASCODE ROWS
device xrepcas sky130_fd_pr__nfet_g5v0d10v5 0 [lindex $yC 0] 1 8.4 0.7
foreach row {1 2 3 4} y $yC nf $nfC {
    foreach side {-1 1} part {left right} {
        set flip [expr {$side == 1 ? "x" : ""}]
        device xcas$part$row sky130_fd_pr__nfet_g5v0d10v5 [expr {$side * ($innerC + $nf / 2.0 * $pitchC)}] $y $nf 8.4 0.7 $flip
    }
    foreach side {-1 1} {
        set s {}
        set d {}
        for {set i 0} {$i <= $nf} {incr i} {
            if {$i % 2 == 0} {lappend s [strip $side $innerC $pitchC $i]} else {lappend d [strip $side $innerC $pitchC $i]}
        }
        set sx [span $s]
        set dx [span $d]
        foreach {y1 y2} {-4.05 -2.25 -1.95 -0.15} {
            strap $s [expr {$y + $y1}] [expr {$y + $y2}]
            foreach x $tracksB {tie [expr {$side * $x}] $half [expr {$y + $y1}] [expr {$y + $y2}] {*}$sx}
        }
        foreach {y1 y2} {0.15 1.95 2.25 4.05} {
            strap $d [expr {$y + $y1}] [expr {$y + $y2}]
            foreach x $tracksA {tie [expr {$side * $x}] $half [expr {$y + $y1}] [expr {$y + $y2}] {*}$dx}
        }
    }
}

# VCASN bars, both gate pads of every finger
foreach yb [list [expr {[lindex $yC 0] - 4.475}] [expr {[lindex $yC 0] + 4.475}] [expr {[lindex $yC 1] + 4.475}] \
        [expr {[lindex $yC 2] - 4.475}] [expr {[lindex $yC 2] + 4.475}] [expr {[lindex $yC 3] + 4.475}]] {
    rect m1 [expr {-$edge - 0.18}] [expr {$yb - 0.115}] [expr {$edge + 0.18}] [expr {$yb + 0.115}]
    foreach side {-1 1} {
        bar_end [expr {$side * $edge}] [expr {$yb - 0.115}] [expr {$yb + 0.115}]
    }
}

# REPLICA STACK ON THE AXIS
# IBIAS runs up the left of the axis, XD and then XS up the right.
set yC1 [lindex $yC 0]
rect m3 -1.0 0 -0.6 [expr {$yC1 + 1.925}]
rect m3 0.6 [expr {$yT + 0.175}] 1.0 [expr {$yS1 - 0.275}]
rect m3 0.6 [expr {$yS1 + 0.275}] 1.0 [expr {$yC1 - 0.175}]

# IBIAS onto both tail gate bars
foreach sign {-1 1} {
    set yc [expr {$yT + $sign * 4.29}]
    rect m1 -1.0 [expr {$yc - 0.13}] -0.6 [expr {$yc + 0.13}]
    rect via1 -0.93 [expr {$yc - 0.13}] -0.67 [expr {$yc + 0.13}]
    rect m2 -1.0 [expr {$yc - 0.195}] -0.6 [expr {$yc + 0.195}]
    rect via2 -0.975 [expr {$yc - 0.15}] -0.625 [expr {$yc + 0.15}]
}

# Diode drain (XD) up to the replica steering source
drop 0.245 [expr {$yT + 0.15}] [expr {$yT + 1.85}]
rect m2 0.115 [expr {$yT + 0.15}] 1.02 [expr {$yT + 1.85}]
rect via2 0.625 [expr {$yT + 0.2}] 0.975 [expr {$yT + 1.8}]

drop -0.22 [expr {$yS1 - 0.75}] [expr {$yS1 - 0.1}]
rect m2 -0.35 [expr {$yS1 - 0.75}] 1.02 [expr {$yS1 - 0.1}]
rect via2 0.625 [expr {$yS1 - 0.7}] 0.975 [expr {$yS1 - 0.3}]

# Replica steering drain (XS) up to the replica cascode source
drop 0.22 [expr {$yS1 + 0.1}] [expr {$yS1 + 0.75}]
rect m2 0.09 [expr {$yS1 + 0.1}] 1.02 [expr {$yS1 + 0.75}]
rect via2 0.625 [expr {$yS1 + 0.3}] 0.975 [expr {$yS1 + 0.7}]

drop -0.495 [expr {$yC1 - 1.95}] [expr {$yC1 - 0.15}]
rect m2 -0.625 [expr {$yC1 - 1.95}] 1.02 [expr {$yC1 - 0.15}]
rect via2 0.625 [expr {$yC1 - 1.9}] 0.975 [expr {$yC1 - 0.2}]

# Replica cascode drain onto IBIAS. The drain is the right-hand strip, so that the extracted
# netlist names drain and source as the schematic does; ngspice finds the wrong operating point
# at tt when they are swapped.
drop 0.495 [expr {$yC1 + 0.15}] [expr {$yC1 + 1.95}]
rect m2 -1.02 [expr {$yC1 + 0.15}] 0.625 [expr {$yC1 + 1.95}]
rect via2 -0.975 [expr {$yC1 + 0.2}] -0.625 [expr {$yC1 + 1.9}]

# Replica steering gate up to the VDD bar on met4; its lower pad is widened to the minimum area
rect m1 -0.2 [expr {$yS1 - 1.22}] 0.2 [expr {$yS1 - 0.96}]
rect m1 -0.2 [expr {$yS1 + 0.96}] 0.2 [expr {$yS1 + 1.22}]
rect via1 -0.13 [expr {$yS1 + 0.96}] 0.13 [expr {$yS1 + 1.22}]
rect m2 -0.25 [expr {$yS1 + 0.91}] 0.25 [expr {$yS1 + 1.27}]
rect via2 -0.14 [expr {$yS1 + 0.95}] 0.14 [expr {$yS1 + 1.23}]
rect m3 -0.25 [expr {$yS1 + 0.83}] 0.25 [expr {$yS1 + 1.35}]
rect via3 -0.16 [expr {$yS1 + 0.93}] 0.16 [expr {$yS1 + 1.25}]
rect m4 -$axis [expr {$yS1 + 0.83}] $axis [expr {$yS1 + 1.35}]

# MET3 TRACKS
foreach side {-1 1} {
    foreach x $tracksA {
        set x [expr {$side * $x}]
        rect m3 [expr {$x - $half}] [expr {$yT + 0.17}] [expr {$x + $half}] [expr {$yS2 + 0.775}]
        rect m3 [expr {$x - $half}] [expr {$yC1 + 0.125}] [expr {$x + $half}] $top
    }
    foreach x $tracksB {
        set x [expr {$side * $x}]
        rect m3 [expr {$x - $half}] [expr {$yS1 + 0.075}] [expr {$x + $half}] [expr {[lindex $yC 3] - 0.125}]
    }

    # Edge tracks for the gate bars
    set x [expr {$side * $edge}]
    rect m3 [expr {$x - 0.3}] [expr {$yS1 - 1.4}] [expr {$x + 0.3}] [expr {$yS2 + 1.4}]
    rect m3 [expr {$x - 0.3}] [expr {$yC1 - 4.8}] [expr {$x + 0.3}] $top
}

# OUT AND OUTB PLATES
foreach side {-1 1} {
    rect m4 [expr {$side * 1.0}] [expr {[lindex $yC 3] - 1.0}] [expr {$side * 14.6}] $top
    foreach x $tracksA {
        set x [expr {$side * $x}]
        rect via3 [expr {$x - 0.55}] [expr {[lindex $yC 3] - 0.8}] [expr {$x + 0.55}] [expr {$top - 0.2}]
    }
}

# VSS
foreach side {-1 1} {
    rect m3 [expr {$side * 1.4}] 0 [expr {$side * $axis}] [expr {$yT - 0.4}]
    foreach {y1 y2} {-3.85 -2.15 -1.85 -0.38} {
        tie [expr {$side * 8.0}] 6.6 [expr {$yT + $y1}] [expr {$yT + $y2}] -14.5 14.5
    }
    rect via3 [expr {$side * 1.5}] 0.1 [expr {$side * ($axis - 0.1)}] [expr {$yT - 0.5}]
}
rect m4 -$axis 0 $axis [expr {$yT - 0.4}]

# SUBSTRATE TAPS
# Strips between the row groups and up the sides, joined on li, with met1 to VSS along the bottom.
# The sides carry no tap beside the cascodes, because a thick-oxide tap there makes Magic's HVI
# output for the cascode cells and the top cell disagree.
tap psd psc -15.7 0.35 15.7 0.85
tap psd psc -15.7 [expr {$yT + 4.86}] 15.7 [expr {$yT + 5.36}]
tap psd psc -15.7 16.6 15.7 17.1
foreach side {-1 1} {
    tap psd psc [expr {$side * 15.3}] 0.35 [expr {$side * 15.7}] 17.1
    rect li [expr {$side * 15.415}] 16.9 [expr {$side * 15.585}] [expr {$top - 0.6}]
}
tap mvpsd mvpsc -15.7 [expr {[lindex $yC 1] + 5.11}] 15.7 [expr {[lindex $yC 1] + 5.61}]
tap mvpsd mvpsc -15.7 [expr {$top - 0.97}] 15.7 [expr {$top - 0.47}]

rect m1 -15.0 0.35 15.0 0.85
rect mcon -14.9 0.515 14.9 0.685
rect m2 -15.0 0.35 15.0 0.85
foreach side {-1 1} {
    rect via1 [expr {$side * 1.5}] 0.45 [expr {$side * 14.9}] 0.75
    rect via2 [expr {$side * 1.5}] 0.46 [expr {$side * 14.9}] 0.74
}

# PORTS
set ports 0
pin VDD m4 [expr {-$axis + 0.3}] [expr {$yS1 + 1.09}]
pin VSS m4 [expr {-$axis + 0.3}] 2.0
pin IBIAS m3 -0.8 0.3
pin BONB m3 -$edge [expr {($yS1 + $yS2) / 2.0}]
pin BOFFB m3 $edge [expr {($yS1 + $yS2) / 2.0}]
pin VCASN m3 -$edge [expr {$top - 0.3}]
pin OUT m4 -7.8 [expr {$top - 0.3}]
pin OUTB m4 7.8 [expr {$top - 0.3}]

select top cell
# INTERNAL NET NAMES
# Labels on the inner nets carry their names into the extracted netlist, where the benches
# probe them.
proc net {name layer x y} {
    global axis
    box values [um [expr {$axis + $x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$axis + $x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name center $layer
}
net T m3 -2.3 9.0
net SO m3 -4.5 18.0
net SB m3 4.5 18.0
net XD m3 0.8 9.0
net XS m3 0.8 18.0

gds write bias_stage.gds
quit -noprompt
