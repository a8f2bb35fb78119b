units microns
load mod_stage
drc off
snap internal

set cuts {}

# DRAWING HELPERS

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc order {x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    return [list $x0 $y0 $x1 $y1]
}

proc area {x0 y0 x1 y1} {
    lassign [order $x0 $y0 $x1 $y1] x0 y0 x1 y1
    box values [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

proc hole {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    erase $layer
}

# Cuts are painted last, so that no later metal or hole lands on a contact.
proc cut {type x0 y0 x1 y1} {
    lappend ::cuts [list $type $x0 $y0 $x1 $y1]
}

proc via1 {x0 y0 x1 y1} {
    lassign [order $x0 $y0 $x1 $y1] x0 y0 x1 y1
    rect m1 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
    rect m2 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
    cut via1 $x0 $y0 $x1 $y1
}

proc via2 {x0 y0 x1 y1} {
    lassign [order $x0 $y0 $x1 $y1] x0 y0 x1 y1
    rect m2 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
    rect m3 [expr {$x0 - 0.05}] [expr {$y0 - 0.025}] [expr {$x1 + 0.05}] [expr {$y1 + 0.025}]
    cut via2 $x0 $y0 $x1 $y1
}

proc via3 {x0 y0 x1 y1} {
    lassign [order $x0 $y0 $x1 $y1] x0 y0 x1 y1
    rect m3 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
    rect m4 [expr {$x0 - 0.005}] [expr {$y0 - 0.005}] [expr {$x1 + 0.005}] [expr {$y1 + 0.005}]
    cut via3 $x0 $y0 $x1 $y1
}

# Via stack from a met1 pad up to met2, met3 or met4
proc stack {x y top} {
    via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$top eq "m2"} return
    via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {$top eq "m3"} return
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Source or drain stripe, widened for via1
proc stripe {x y0 y1} {
    rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    cut via1 [expr {$x - 0.13}] [expr {$y0 + 0.05}] [expr {$x + 0.13}] [expr {$y1 - 0.05}]
}

proc comb {x y0 y1} {
    rect m2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Substrate tap, one contact row along the box
proc tap {x0 y0 x1 y1 {metal 0}} {
    rect psd $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set mid [expr {($y0 + $y1) / 2.0}]
        rect li [expr {$x0 + 0.04}] [expr {$mid - 0.165}] [expr {$x1 - 0.04}] [expr {$mid + 0.165}]
        cut psc [expr {$x0 + 0.12}] [expr {$mid - 0.085}] [expr {$x1 - 0.12}] [expr {$mid + 0.085}]
        if {$metal} {
            cut mcon [expr {$x0 + 0.12}] [expr {$mid - 0.085}] [expr {$x1 - 0.12}] [expr {$mid + 0.085}]
        }
    } else {
        set mid [expr {($x0 + $x1) / 2.0}]
        rect li [expr {$mid - 0.165}] [expr {$y0 + 0.04}] [expr {$mid + 0.165}] [expr {$y1 - 0.04}]
        cut psc [expr {$mid - 0.085}] [expr {$y0 + 0.12}] [expr {$mid + 0.085}] [expr {$y1 - 0.12}]
    }
}

# Kit device centred on x y
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [on_grid [expr {$x - ($x1 - $x0) / 2.0}]] [on_grid [expr {$y - ($y1 - $y0) / 2.0}]]
    select clear
}

proc pin {name index layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# METAL WIDTHS
# Wires on the output current path get at least 1 um of width per mA, on met1 to met4 alike.
# That is about a third of the kit's average limit on met1 and met2 (2.8 mA/um at Tj 90 C in
# the sky130_fd_sc_hd tech LEF, 6.8 mA/um on met3 and met4), which leaves margin at the hot
# corner. OUT, OUTB and VSS take the 15.75 mA that meets at the pad, so their trunks are 16 um
# or wider, and T, S, SO and SB take the 12.6 mA of this block.

# FLOORPLAN
# One core column between two MIM banks. From the bottom: VSS trunk, tail row with the
# replica stack at its centre, steering row, switch row, two cascode rows, then the OUT and
# OUTB trunks to the top edge. The OUT side is the left half and the OUTB side its mirror.

set tail_pitch 0.49
set row_pitch 0.48
set cas_pitch 0.99

set trunk_top 16.0
set tail_y 23.5
set repcas_y 24.9
set steer_y 37.6
set switch_y 48.5
set cas1_y 61.7
set cas2_y 82.1
set top 133.04

# Plate edges in the lower rows
set vss_plate_top 17.6
set t_plate_low 29.4
set t_plate_mid 34.3
set t_plate_top 37.3
set s_plate_low 37.9
set sb_plate_top 41.3
set s_plate_mid 41.7
set s_plate_top 48.25
set gap_left -2.85
set gap_right 2.4

set diode_x -2.75
set tail_left_x [expr {$diode_x - 25.5 * $tail_pitch}]
set tail_right_x [expr {0.49 - $diode_x + 25 * $tail_pitch}]
set repsteer_x -1.55
set repswitch_x -0.45
set repcas_x 1.34
set cas_x 25.395

proc tail_left_stripe {j} {
    return [expr {$::tail_left_x + ($j - 26) * $::tail_pitch}]
}
proc tail_left_finger {i} {
    return [expr {$::tail_left_x + ($i - 25.5) * $::tail_pitch}]
}
proc tail_right_stripe {j} {
    return [expr {$::tail_right_x + ($j - 25.5) * $::tail_pitch}]
}
proc tail_right_finger {i} {
    return [expr {$::tail_right_x + ($i - 25) * $::tail_pitch}]
}
proc row_stripe {j count} {
    return [expr {($j - $count / 2.0) * $::row_pitch}]
}
proc row_finger {i count} {
    return [expr {($i - ($count - 1) / 2.0) * $::row_pitch}]
}
proc cas_stripe {side j} {
    return [expr {$side * ($::cas_x + ($j - 25) * $::cas_pitch)}]
}

# DEVICES

# Tail. The left half holds a dummy, 50 tail fingers and the diode, the right half 50 tail
# fingers and a dummy. The diode is the innermost finger of the left diffusion rather than an
# island, so its diffusion stress stays close to that of a tail finger.
device xtail_left sky130_fd_pr__nfet_01v8 $tail_left_x $tail_y w 13 l 0.2 nf 52 m 1 guard 0
device xtail_right sky130_fd_pr__nfet_01v8 $tail_right_x $tail_y w 13 l 0.2 nf 51 m 1 guard 0

# Replica stack, in the gap between the two tail halves
device xrepsteer sky130_fd_pr__nfet_01v8 $repsteer_x $tail_y w 3 l 0.15 nf 1 m 1 guard 0
device xrepswitch sky130_fd_pr__nfet_01v8 $repswitch_x [expr {$tail_y + 0.25}] w 2.5 l 0.15 nf 1 m 1 guard 0
device xrepcas sky130_fd_pr__nfet_g5v0d10v5 $repcas_x $repcas_y w 16.8 l 0.7 nf 1 m 1 guard 0

# Steering: 50 steeron, 40 steeroff, 50 steeron fingers in one diffusion on a shared T
device xsteer sky130_fd_pr__nfet_01v8 0 $steer_y w 3 l 0.15 nf 140 m 1 guard 0

# Switch pair: 100 switch and 100 switchb fingers sharing S at the centre
device xswitch sky130_fd_pr__nfet_01v8 0 $switch_y w 2.5 l 0.15 nf 200 m 1 guard 0

# Cascodes, two rows of 50 fingers on each side
foreach {name x y} [list xcascode1 -$cas_x $cas1_y xcascodeb1 $cas_x $cas1_y \
        xcascode2 -$cas_x $cas2_y xcascodeb2 $cas_x $cas2_y] {
    device $name sky130_fd_pr__nfet_g5v0d10v5 $x $y w 16.8 l 0.7 nf 50 m 1 guard 0
}

# Clamp in the top left corner, in its own VDDIO well and ring
set clamp_x -48.465
set clamp_y 120.015
device xclamp sky130_fd_pr__pfet_g5v0d10v5 $clamp_x $clamp_y w 20 l 0.5 nf 2 m 1 guard 1 \
    viagl 100 viagr 100

# MIM banks, 28 units each, turned so that their plate straps run towards the core
set bank_gap 55.9
set bank_y 2.0
foreach {name side} {xccas_left -1 xccas_right 1} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 30 l 30 nx 4 ny 7
    select cell $name
    rotate 90
    lassign [box values] x0 y0 x1 y1
    set bank_width [expr {$x1 - $x0}]
    if {$side < 0} {
        move to [on_grid [expr {-$bank_gap - $bank_width}]] $bank_y
    } else {
        move to $bank_gap $bank_y
    }
    select clear
}

# VSS TRUNK AND TAIL SOURCES

rect m1 -53.5 0 53.5 [expr {$trunk_top - 0.2}]
rect m2 -55.6 0 55.6 $trunk_top
via1 -53.2 0.3 53.2 [expr {$trunk_top - 1.3}]
tap -52.91 14.9 52.91 15.31 1

set tail_low [expr {$tail_y - 6.5}]
set tail_high [expr {$tail_y + 6.5}]
set tail_left_edge [expr {$tail_left_x - 12.885}]
set tail_right_edge [expr {$tail_right_x + 12.64}]
rect m2 $tail_left_edge $trunk_top $gap_left $vss_plate_top
rect m2 $gap_right $trunk_top $tail_right_edge $vss_plate_top

# Source combs from the trunk, drain combs from the T plate
for {set j 0} {$j <= 51} {incr j} {
    set x [tail_left_stripe $j]
    if {$j % 2 == 1 || $j == 0} {
        stripe $x $tail_low [expr {$tail_high - 1.6}]
        comb $x $vss_plate_top [expr {$tail_high - 1.1}]
    } else {
        stripe $x [expr {$tail_low + 1.5}] $tail_high
        comb $x [expr {$tail_low + 1.5}] $t_plate_low
    }
}
for {set j 0} {$j <= 51} {incr j} {
    set x [tail_right_stripe $j]
    if {$j % 2 == 0 || $j == 51} {
        stripe $x $tail_low [expr {$tail_high - 1.6}]
        comb $x $vss_plate_top [expr {$tail_high - 1.1}]
    } else {
        stripe $x [expr {$tail_low + 1.5}] $tail_high
        comb $x [expr {$tail_low + 1.5}] $t_plate_low
    }
}

# Dummy gates to VSS, and one wide comb over each dummy's two source stripes
foreach x [list [tail_left_finger 0] [tail_right_finger 50]] {
    rect m1 [expr {$x - 0.18}] [expr {$tail_y - 6.92}] [expr {$x + 0.18}] [expr {$tail_y - 6.66}]
    cut via1 [expr {$x - 0.13}] [expr {$tail_y - 6.92}] [expr {$x + 0.13}] [expr {$tail_y - 6.66}]
    rect m2 [expr {$x - 0.38}] $vss_plate_top [expr {$x + 0.38}] [expr {$tail_high - 1.1}]
}

# TAIL GATES AND REPLICA STACK

set pad_low [expr {$tail_y - 6.89}]
set pad_high [expr {$tail_y + 6.66}]
set repcas_drain_x [expr {$repcas_x + 0.495}]
rect m1 [expr {[tail_left_finger 2] - 0.145}] $pad_low -1.94 [expr {$pad_low + 0.23}]
rect m1 [expr {[tail_left_finger 1] - 0.145}] $pad_high -1.94 [expr {$pad_high + 0.23}]
rect m1 [expr {$repcas_drain_x - 0.115}] $pad_low [expr {[tail_right_finger 48] + 0.145}] [expr {$pad_low + 0.23}]
rect m1 [expr {$repcas_drain_x - 0.115}] $pad_high [expr {[tail_right_finger 49] + 0.145}] [expr {$pad_high + 0.23}]

# met2 hops from the left gate straps over the replica stack to the repcas drain
foreach {y0 y1} [list [expr {$pad_low - 0.03}] [expr {$pad_low + 0.23}] $pad_high [expr {$pad_high + 0.26}]] {
    rect m2 -2.25 [expr {$y0 - 0.07}] 2.0 [expr {$y1 + 0.07}]
    via1 -2.25 $y0 -1.99 $y1
    via1 [expr {$repcas_drain_x - 0.13}] $y0 [expr {$repcas_drain_x + 0.13}] $y1
}
via2 0.2 [expr {$pad_low - 0.04}] 0.48 [expr {$pad_low + 0.24}]
rect m3 0.15 0 0.53 [expr {$pad_low + 0.2}]

# Replica chain XD, XR, XS at the tail centre line
set diode_drain_x [tail_left_stripe 52]
rect m1 [expr {$diode_drain_x - 0.115}] [expr {$tail_y - 0.115}] [expr {$repsteer_x - 0.105}] [expr {$tail_y + 0.115}]
rect m1 [expr {$repsteer_x + 0.105}] [expr {$tail_y - 0.115}] [expr {$repswitch_x - 0.105}] [expr {$tail_y + 0.115}]
rect m1 [expr {$repswitch_x + 0.105}] [expr {$tail_y - 0.115}] [expr {$repcas_x - 0.38}] [expr {$tail_y + 0.115}]

# The replica gates are strapped on top only; the lower pads get met1 area.
rect m1 [expr {$repsteer_x - 0.145}] [expr {$tail_y - 1.99}] [expr {$repsteer_x + 0.145}] [expr {$tail_y - 1.66}]
rect m1 [expr {$repswitch_x - 0.145}] [expr {$tail_y - 1.49}] [expr {$repswitch_x + 0.145}] [expr {$tail_y - 1.16}]

# VDD on both replica gates
set vdd_pad [expr {$tail_y + 1.66}]
rect m1 [expr {$repsteer_x - 0.145}] $vdd_pad [expr {$repswitch_x + 0.145}] [expr {$vdd_pad + 0.23}]
rect m1 -1.18 $vdd_pad -0.82 [expr {$vdd_pad + 0.3}]
stack -1.0 [expr {$vdd_pad + 0.15}] m3
rect m3 -1.19 0 -0.81 [expr {$vdd_pad + 0.3}]

# VCASN reaches the replica cascode gate from the left bank.
set repcas_gate_y [expr {$repcas_y + 8.56 + 0.13}]
stack $repcas_x $repcas_gate_y m4
rect m4 -54.4 [expr {$repcas_gate_y - 0.2}] [expr {$repcas_x + 0.2}] [expr {$repcas_gate_y + 0.2}]

# T PLATE AND STEERING ROW

rect m2 $tail_left_edge $t_plate_low $gap_left $t_plate_mid
rect m2 $gap_right $t_plate_low $tail_right_edge $t_plate_mid
rect m2 -33.8 $t_plate_mid 33.8 $t_plate_top
tap -52.91 31.3 -3.2 31.71
tap 3.2 31.3 52.91 31.71

set steer_low [expr {$steer_y - 1.5}]
set steer_high [expr {$steer_y + 1.5}]
for {set j 0} {$j <= 140} {incr j} {
    set x [row_stripe $j 140]
    if {$j % 2 == 0} {
        stripe $x [expr {$steer_low + 0.3}] [expr {$steer_low + 1.15}]
    } else {
        stripe $x [expr {$steer_high - 1.15}] [expr {$steer_high - 0.3}]
    }
}

# Gate straps, with steeron tied top to bottom at the row ends
set pad_low [expr {$steer_y - 1.89}]
set pad_high [expr {$steer_y + 1.66}]
foreach {first last} {0 48 50 88 90 138} {
    set x0 [expr {[row_finger $first 140] - 0.145}]
    set x1 [expr {[row_finger $last 140] + 0.145}]
    if {$first == 0} {set x0 -34.4}
    if {$first == 90} {set x1 34.4}
    rect m1 $x0 $pad_low $x1 [expr {$pad_low + 0.23}]
}
foreach {first last} {1 49 51 89 91 139} {
    set x0 [expr {[row_finger $first 140] - 0.145}]
    set x1 [expr {[row_finger $last 140] + 0.145}]
    if {$first == 1} {set x0 -34.4}
    if {$first == 91} {set x1 34.4}
    rect m1 $x0 $pad_high $x1 [expr {$pad_high + 0.23}]
}
foreach side {-1 1} {
    rect m1 [expr {$side * 34.12}] $pad_low [expr {$side * 34.4}] [expr {$pad_high + 0.23}]
    stack [expr {$side * 34.26}] $steer_y m3
    set bottom [expr {$side < 0 ? 0 : 2.95}]
    rect m3 [expr {$side * 34.26 - 0.19}] $bottom [expr {$side * 34.26 + 0.19}] [expr {$steer_y + 0.19}]
    via3 [expr {$side * 34.26 - 0.16}] 3.0 [expr {$side * 34.26 + 0.16}] 3.32
}
# The two BONM lines meet on met4 over the trunk.
rect m4 -34.47 2.95 34.47 3.37

# BOFFM leaves through holes in the T and SB plates.
set boffm_upper_x [row_stripe 58 140]
set boffm_lower_x [row_stripe 57 140]
hole m2 [expr {$boffm_lower_x - 0.43}] [expr {$pad_low - 0.38}] [expr {$boffm_lower_x + 0.43}] [expr {$pad_low + 0.58}]
rect m1 [expr {$boffm_lower_x - 0.18}] [expr {$pad_low - 0.03}] [expr {$boffm_lower_x + 0.18}] [expr {$pad_low + 0.23}]
stack $boffm_lower_x [expr {$pad_low + 0.1}] m3

# S AND SB PLATES

rect m2 -9.4 $s_plate_low 9.4 $sb_plate_top
rect m2 -33.8 $s_plate_low -9.8 $s_plate_top
rect m2 9.8 $s_plate_low 33.8 $s_plate_top
rect m2 -48.2 $s_plate_mid 48.2 $s_plate_top
hole m2 [expr {$boffm_upper_x - 0.44}] [expr {$pad_high - 0.36}] [expr {$boffm_upper_x + 0.44}] [expr {$pad_high + 0.62}]
rect m1 [expr {$boffm_upper_x - 0.18}] $pad_high [expr {$boffm_upper_x + 0.18}] [expr {$pad_high + 0.26}]
stack $boffm_upper_x [expr {$pad_high + 0.13}] m3
rect m3 [expr {$boffm_lower_x - 0.19}] 0 [expr {$boffm_upper_x + 0.19}] [expr {$pad_high + 0.3}]
tap -52.91 43.0 52.91 43.41

# SB from steeroff rises to the cascodeb sources on one wide sheet.
via2 -9.2 [expr {$sb_plate_top - 1.1}] 9.2 [expr {$sb_plate_top - 0.2}]

# SWITCH ROW

set switch_low [expr {$switch_y - 1.25}]
set switch_high [expr {$switch_y + 1.25}]
for {set j 0} {$j <= 200} {incr j} {
    set x [row_stripe $j 200]
    if {$j % 2 == 0} {
        stripe $x [expr {$switch_low + 0.25}] [expr {$switch_low + 0.95}]
    } else {
        stripe $x [expr {$switch_high - 0.95}] $switch_high
    }
}

# D on the left half and DB on the right, each tied top to bottom at its outer end
set pad_low [expr {$switch_y - 1.64}]
set pad_high [expr {$switch_y + 1.41}]
foreach {first last} {0 98 100 198} {
    set x0 [expr {[row_finger $first 200] - 0.145}]
    set x1 [expr {[row_finger $last 200] + 0.145}]
    if {$first == 0} {set x0 -48.8} else {set x1 48.8}
    rect m1 $x0 $pad_low $x1 [expr {$pad_low + 0.23}]
}
foreach {first last} {1 99 101 199} {
    set x0 [expr {[row_finger $first 200] - 0.145}]
    set x1 [expr {[row_finger $last 200] + 0.145}]
    if {$first == 1} {set x0 -48.8} else {set x1 48.8}
    rect m1 $x0 $pad_high $x1 [expr {$pad_high + 0.23}]
}
foreach side {-1 1} {
    rect m1 [expr {$side * 48.52}] $pad_low [expr {$side * 48.8}] [expr {$pad_high + 0.23}]
    stack [expr {$side * 48.66}] [expr {$pad_low + 0.14}] m3
    rect m3 [expr {$side * 48.66 - 0.19}] 0 [expr {$side * 48.66 + 0.19}] [expr {$pad_low + 0.33}]
}

# SO AND SB PLATES, CASCODE ROWS
# Each cascode row has its source plate under its lower end and its drain plate over its
# upper end, with combs along the stripes in between.

set cas1_low [expr {$cas1_y - 8.4}]
set cas1_high [expr {$cas1_y + 8.4}]
set cas2_low [expr {$cas2_y - 8.4}]
set cas2_high [expr {$cas2_y + 8.4}]
set so_low [expr {$switch_y + 0.25}]
set so_high [expr {$cas1_low + 1.5}]
set out1_low [expr {$cas1_high - 1.8}]
set out1_high [expr {$cas1_high + 1.3}]
set so2_low [expr {$cas1_high + 1.7}]
set so2_high [expr {$cas2_low + 1.5}]
set out2_low [expr {$cas2_high - 1.8}]
set out2_high [expr {$cas2_high + 2.4}]

foreach side {-1 1} {
    rect m2 [expr {$side * 50.4}] $so_low [expr {$side * 0.2}] $so_high
    rect m2 [expr {$side * 50.4}] $out1_low [expr {$side * 0.2}] $out1_high
    rect m2 [expr {$side * 50.4}] $so2_low [expr {$side * 0.2}] $so2_high
    rect m2 [expr {$side * 50.4}] $out2_low [expr {$side * 0.2}] $out2_high
}
# The steeroff current lands at the centre of the SB plate and spreads outwards, so both the
# SO and the SB plate carry a met3 plate as well.
rect m3 -9.4 [expr {$sb_plate_top - 1.3}] 9.4 $so_high
rect m3 9.4 $so_low 50.4 $so_high
rect m3 -50.4 $so_low -9.9 $so_high
via2 0.4 [expr {$so_low + 0.25}] 50.2 [expr {$so_high - 0.3}]
via2 -50.2 [expr {$so_low + 0.25}] -10.1 [expr {$so_high - 0.3}]

foreach {y low high source_top drain_bottom} [list \
        $cas1_y $cas1_low $cas1_high $so_high $out1_low \
        $cas2_y $cas2_low $cas2_high $so2_high $out2_low] {
    foreach side {-1 1} {
        for {set j 0} {$j <= 50} {incr j} {
            set x [cas_stripe $side $j]
            if {$j % 2 == 0} {
                stripe $x $low [expr {$drain_bottom - 1.0}]
                comb $x $source_top [expr {$drain_bottom - 1.0}]
            } else {
                stripe $x [expr {$source_top + 1.0}] $high
                comb $x [expr {$source_top + 1.0}] $drain_bottom
            }
        }
    }
    # VCASN strap under each row, out to both banks
    set strap_low [expr {$y - 9.6}]
    set strap_high [expr {$y - 8.56}]
    rect m1 -51.95 $strap_low 51.95 $strap_high
    foreach side {-1 1} {
        set x0 [expr {$side * 51.45}]
        set x1 [expr {$side * 51.77}]
        via1 $x0 [expr {$strap_low + 0.1}] $x1 [expr {$strap_high - 0.1}]
        via2 $x0 [expr {$strap_low + 0.1}] $x1 [expr {$strap_high - 0.1}]
        via3 $x0 [expr {$strap_low + 0.1}] $x1 [expr {$strap_high - 0.1}]
        rect m3 [expr {$side * 51.3}] $strap_low [expr {$side * 51.92}] $strap_high
        rect m4 [expr {$side * 51.3}] $strap_low [expr {$side * 54.4}] $strap_high
    }
}

set cas_tap [expr {($cas1_high + $cas2_low) / 2.0}]
set top_tap [expr {$cas2_high + 1.6}]
tap -52.91 [expr {$cas_tap - 0.205}] 52.91 [expr {$cas_tap + 0.205}]
tap -52.91 [expr {$top_tap - 0.205}] 52.91 [expr {$top_tap + 0.205}]
foreach side {-1 1} {
    tap [expr {$side * 52.5}] 14.9 [expr {$side * 52.91}] [expr {$top_tap + 0.205}]
}

# The second row's sources are fed on met3 from the first row's source plate, and the first
# row's drains rise on met3 past the second row. The two sets of straps alternate.
foreach side {-1 1} {
    foreach centre {47.5 37.5 27.5 17.5} {
        set x0 [expr {$side * ($centre - 2.2)}]
        set x1 [expr {$side * ($centre + 2.2)}]
        rect m3 $x0 $so_low $x1 $so2_high
        via2 [expr {$x0 + $side * 0.2}] [expr {$so_low + 0.25}] [expr {$x1 - $side * 0.2}] [expr {$so_high - 0.3}]
        via2 [expr {$x0 + $side * 0.2}] [expr {$so2_low + 0.2}] [expr {$x1 - $side * 0.2}] [expr {$so2_high - 0.2}]
    }
    foreach {centre width} {42.5 4.4 32.5 4.4 22.5 4.4 12.5 4.4 4.35 7.5} {
        set x0 [expr {$side * ($centre - $width / 2.0)}]
        set x1 [expr {$side * ($centre + $width / 2.0)}]
        rect m3 $x0 $out1_low $x1 $out2_low
        via2 [expr {$x0 + $side * 0.2}] [expr {$out1_low + 0.2}] [expr {$x1 - $side * 0.2}] [expr {$out1_high - 0.2}]
    }
}

# OUT AND OUTB TRUNKS

rect m3 -50.4 $out2_low -0.3 $top
rect m3 0.3 $out2_low 50.4 $top
hole m3 -50.4 108.0 -46.0 $top
via2 -50.2 [expr {$out2_low + 0.2}] -0.4 [expr {$out2_high - 0.2}]
via2 0.4 [expr {$out2_low + 0.2}] 50.2 [expr {$out2_high - 0.2}]

# CLAMP

set clamp_top [expr {$clamp_y + 10.205}]
rect m1 [expr {$clamp_x - 0.625}] $clamp_top [expr {$clamp_x + 0.625}] [expr {$clamp_top + 0.26}]
via1 [expr {$clamp_x - 0.13}] $clamp_top [expr {$clamp_x + 0.13}] [expr {$clamp_top + 0.26}]
rect m2 [expr {$clamp_x - 0.13}] $clamp_top [expr {$clamp_x + 0.13}] $top
foreach side {-1 1} {
    foreach dy {-6 0 6} {
        rect m1 [expr {$clamp_x + $side * 0.675}] [expr {$clamp_y + $dy - 0.25}] \
            [expr {$clamp_x + $side * 1.5}] [expr {$clamp_y + $dy + 0.25}]
    }
}
set ring_x [expr {$clamp_x - 1.46}]
via1 [expr {$ring_x - 0.13}] [expr {$clamp_y + 9.0}] [expr {$ring_x + 0.13}] [expr {$clamp_y + 9.26}]
rect m2 [expr {$ring_x - 0.13}] [expr {$clamp_y + 9.0}] [expr {$ring_x + 0.13}] $top
stripe $clamp_x [expr {$clamp_y - 10.0}] [expr {$clamp_y + 10.0}]
rect m2 [expr {$clamp_x - 0.25}] 104.0 [expr {$clamp_x + 0.25}] [expr {$clamp_y + 9.95}]
via2 [expr {$clamp_x - 0.2}] 104.3 [expr {$clamp_x + 0.2}] 107.5

# MIM STRAPS
# Top plates join on a VCASN bar along each bank's inner edge. Bottom plates return to the
# trunk twice: on a met3 bar under the inner edge and on a met4 bar along the outer edge,
# which runs back under the bank.

foreach side {-1 1} {
    set inner [expr {$side * $bank_gap}]
    set outer [expr {$side * ($bank_gap + $bank_width)}]
    for {set row 0} {$row < 4} {incr row} {
        set y [expr {$bank_y + $row * 33.06}]
        set yc [expr {$y + 16.66}]
        rect m4 [expr {$inner + $side * 0.5}] [expr {$yc - 0.26}] [expr {$side * 54.4}] [expr {$yc + 0.26}]
        rect m4 [expr {$inner + $side * 0.5}] $y [expr {$side * 54.7}] [expr {$y + 0.52}]
        via3 [expr {$side * 54.81}] [expr {$y + 0.1}] [expr {$side * 55.13}] [expr {$y + 0.42}]
        rect m4 [expr {$outer - $side * 0.5}] $y [expr {$outer + $side * 0.45}] [expr {$y + 0.52}]
    }
    rect m4 [expr {$side * 52.0}] $bank_y [expr {$side * 54.4}] $top
    rect m3 [expr {$side * 54.7}] 0 [expr {$side * 55.25}] [expr {$bank_y + 99.7}]
    via2 [expr {$side * 54.8}] 0.3 [expr {$side * 55.15}] [expr {$trunk_top - 0.3}]
    rect m4 [expr {$outer + $side * 0.45}] 0 [expr {$outer + $side * 2.45}] [expr {$bank_y + 99.7}]
    via3 [expr {$outer + $side * 0.6}] 0.2 [expr {$outer + $side * 2.3}] 1.3
    rect m3 [expr {$outer + $side * 2.45}] 0 [expr {$side * 55.25}] 1.5
}

# CUTS

foreach item $cuts {
    rect {*}$item
}

# PORTS

pin VDD 1 m3 -1.19 0 -0.81 1.0
pin VSS 2 m2 -55.6 0 55.6 1.0
pin VDDIO 3 m2 [expr {$ring_x - 0.13}] [expr {$top - 1.0}] [expr {$ring_x + 0.13}] $top
pin IMOD 4 m3 0.15 0 0.53 1.0
pin D 5 m3 -48.85 0 -48.47 1.0
pin DB 6 m3 48.47 0 48.85 1.0
pin BONM 7 m3 -34.45 0 -34.07 1.0
pin BOFFM 8 m3 [expr {$boffm_lower_x - 0.19}] 0 [expr {$boffm_upper_x + 0.19}] 1.0
pin CLAMPG 9 m2 [expr {$clamp_x - 0.13}] [expr {$top - 1.0}] [expr {$clamp_x + 0.13}] $top
pin VCASN 10 m4 -54.4 [expr {$top - 1.0}] -52.0 $top
pin OUT 11 m3 -45.5 [expr {$top - 1.0}] -0.3 $top
pin OUTB 12 m3 0.3 [expr {$top - 1.0}] 50.4 $top

# INTERNAL NET NAMES
# Labels on the inner nets carry their names into the extracted netlist, where the benches
# probe them.
proc net {name layer x y} {
    area [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
}
net T m2 0 35.8
net S m2 -20 40
net SB m2 0 39.6
net SO m2 -25 51.8
net XD m1 -2.08 23.5
net XR m1 -1.0 23.5
net XS m1 0.3 23.5

gds write mod_stage.gds
quit -noprompt
