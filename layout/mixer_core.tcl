# mixer_core drawn in Magic from the kit's PCell devices (build/layout/devices)

gds readonly true
foreach device {npn4 npn1 remitter rdegen ccouple rref rload cdec ptap} {
    gds read devices/$device.gds
}

# All coordinates are in um. Wires on metal2 run across, trunks on metal3 run up
# and down, and the lines that join the two cells run across on metal4.

proc paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc place {device x y {orientation 0}} {
    box values 0 0 0 0
    getcell $device $orientation child 0 0 parent $x $y
}

# A via's cut area sits 0.1 um inside the metal on both sides, which covers
# the kit's enclosure rules for via1 to via4.
proc via {layer x1 y1 x2 y2} {
    paint_box $layer [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Metal and vias from metal FROM up to metal TO over one rectangle
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        paint_box m$level $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x1 $y1 $x2 $y2
    }
}

# A port label sits on a patch of its metal in the top cell.
proc pin {name layer x y} {
    paint_box $layer [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    box values $x $y $x $y
    label $name c $layer
    port make
}

# npn13G2 terminal bars from the PCell: collector metal1 above the emitter
# fingers, base metal1 below them, emitters joined on metal2 between.
proc collector {x y right trunk} {
    paint_box m1 [expr {$x - 0.925}] [expr {$y + 1.0}] [expr {$x + $right}] [expr {$y + 2.65}]
    paint_box m2 [expr {min([lindex $trunk 0], $x - 0.925)}] [expr {$y + 1.85}] [expr {max([lindex $trunk 1], $x + $right)}] [expr {$y + 2.55}]
    via via1 [expr {$x - 0.925}] [expr {$y + 1.85}] [expr {$x + $right}] [expr {$y + 2.55}]
    via via2 [lindex $trunk 0] [expr {$y + 1.85}] [lindex $trunk 1] [expr {$y + 2.55}]
}

# The strap runs on metal2 at height LOW..LOW+0.7 under the base, from its
# trunk to the device.
proc base {x y right low trunk} {
    set left [lindex $trunk 0]
    paint_box m1 [expr {$x - 0.975}] [expr {$y + $low - 0.05}] [expr {$x + $right + 0.05}] [expr {$y - 1.02}]
    paint_box m2 [expr {min($left, $x - 0.975)}] [expr {$y + $low}] [expr {max([lindex $trunk 1], $x + $right + 0.05)}] [expr {$y + $low + 0.7}]
    via via1 [expr {$x - 0.975}] [expr {$y + $low}] [expr {$x + $right + 0.05}] [expr {$y + $low + 0.7}]
    via via2 $left [expr {$y + $low}] [lindex $trunk 1] [expr {$y + $low + 0.7}]
}

proc trunk_via {trunk y1 y2} {
    via via2 [lindex $trunk 0] $y1 [lindex $trunk 1] $y2
}

# ---------------------------------------------------------------------------
# gilbert_cell, drawn with the core's centre to its right

load gilbert_cell -silent

set rf_trunk {-7.0 -5.4}
set lon_trunk {-9.6 -8.0}
set lop_trunk {-6.6 -5.0}
# e1 and e2 run over the RF array, one each side of its middle column
set e1_trunk {9.25 10.85}
set e2_trunk {15.95 17.55}
set outp_trunk {10.0 11.6}
set gnd_trunk {33.2 34.8}
set outn_trunk {33.2 34.8}
set nc1_trunk {35.6 37.2}
set nc2_trunk {38.0 39.6}
set reference_trunk {40.4 42.0}

# RF pair as one array of 8 rows of 5 Nx=1 units. Each row is all Q1 or all
# Q2, in the order Q1 Q2 Q2 Q1 Q1 Q2 Q2 Q1 from the bottom, so that both halves
# share the centroid in the middle of the array. Units abut along a row, and the
# 9 um row pitch spreads the array under CC, which is taller than it.
# Q1 bases go out to the RF trunk at the outer edge, Q2 bases in to the
# reference trunk, and every collector in to its nc trunk.
set columns {0 6.7 13.4 20.1 26.8}
set row_right 27.725
set remitter_x 32.2
set row 0
foreach half {q1 q2 q2 q1 q1 q2 q2 q1} {
    set y [expr {9.0 * $row}]
    foreach x $columns {
        place npn1 $x $y
    }
    if {$half eq "q1"} {
        collector 0 $y $row_right $nc1_trunk
        base 0 $y $row_right -2.2 $rf_trunk
        set emitter_trunk $e1_trunk
    } else {
        collector 0 $y $row_right $nc2_trunk
        base 0 $y $row_right -2.2 $reference_trunk
        set emitter_trunk $e2_trunk
    }

    # emitters joined along the row, tapped by the e1 or e2 trunk
    paint_box m2 -0.925 [expr {$y - 0.785}] [expr {$remitter_x - 1.04}] [expr {$y + 0.77}]
    trunk_via $emitter_trunk [expr {$y - 0.785}] [expr {$y + 0.77}]

    # RD1 or RD2 unit at the row's end, in the same order as the rows, turned
    # to run from the emitter strap on its left to the ground trunk
    place remitter $remitter_x [expr {$y - 1.0}] 270
    foreach x1 [list [expr {$remitter_x - 1.44}] [expr {$remitter_x + 0.08}]] {
        paint_box m1 $x1 [expr {$y - 0.785}] [expr {$x1 + 0.4}] [expr {$y + 0.77}]
        via via1 $x1 [expr {$y - 0.785}] [expr {$x1 + 0.4}] [expr {$y + 0.77}]
    }
    paint_box m2 [expr {$remitter_x + 0.08}] [expr {$y - 0.785}] [lindex $gnd_trunk 1] [expr {$y + 0.77}]
    trunk_via $gnd_trunk [expr {$y - 0.785}] [expr {$y + 0.77}]

    incr row
}

# RS lies under the array across the feet of the two emitter trunks, with e1
# on its upper bar and es on its lower bar, so that e1, RS, CC and e2 close
# within a few um of the array's middle. Each bar is strapped along its full
# 25 um, as its metal1 alone would add more than RS's own 8 ohm.
place rdegen 0.9 -5.5
paint_box m2 0.92 -4.92 25.88 -4.22
via via1 0.92 -4.92 25.88 -4.52
trunk_via $e1_trunk -4.92 -4.22

# es climbs from the lower bar to TopMetal1 and on to CC's top plate
paint_box m2 0.92 -9.5 25.88 -5.58
via via1 0.92 -5.98 25.88 -5.58
stack 2 5 0.92 -9.5 25.88 -6.3
via via5 1.62 -8.9 25.18 -6.9
paint_box m6 0.92 -9.5 25.88 -3.5

# CC over the array, its Metal5 bottom plate on e2 just above RS
place ccouple -31.6 -4.7
stack 3 5 [lindex $e2_trunk 0] -4.4 [lindex $e2_trunk 1] -2.6

# Quad as a cross-coupled 2 x 2: the collectors share a column, the emitters
# a row, and each LO phase sits on one diagonal, so that every device has one
# neighbour of the other phase beside it and one above or below.
# LOP and LON come down side by side at the cell's outer edge. Each phase has
# one short base strap and one that runs under the other column, so each
# crosses the OUTP trunk once and no RF net at all.
foreach {x y phase} {0 86.0 lop 16 86.0 lon 0 74.0 lon 16 74.0 lop} {
    place npn4 $x $y
    if {$x == 0} {
        collector $x $y 6.475 $outp_trunk
        base $x $y 6.475 -2.2 [set ${phase}_trunk]
    } else {
        collector $x $y 6.475 $outn_trunk
        base $x $y 6.475 -3.15 [set ${phase}_trunk]
    }
}
foreach {y trunk} [list 86.0 $nc1_trunk 74.0 $nc2_trunk] {
    paint_box m2 -0.925 [expr {$y - 0.785}] [lindex $trunk 1] [expr {$y + 0.77}]
    trunk_via $trunk [expr {$y - 0.785}] [expr {$y + 0.77}]
}

foreach {trunk y1 y2} [list \
        $rf_trunk -3.0 61.5  $reference_trunk 6.8 52.5 \
        $e1_trunk -4.92 63.77  $e2_trunk -4.4 54.77  $gnd_trunk -14.0 63.77 \
        $nc1_trunk 1.85 86.77  $nc2_trunk 10.85 74.77 \
        $lon_trunk 70.8 108.0  $lop_trunk 70.8 108.0 \
        $outp_trunk 75.85 96.0  $outn_trunk 75.85 93.0] {
    paint_box m3 [lindex $trunk 0] $y1 [lindex $trunk 1] $y2
}

# ---------------------------------------------------------------------------
# mixer_core: the two cells mirrored about the IF axis at x = 0

load mixer_core -silent
place gilbert_cell -51.0 0
place gilbert_cell 51.0 0 h

# QREF1 to QREF4 between the two RF arrays, one beside each pair of rows, so
# that their centroid is the arrays' and the mirror averages the gradient the
# arrays see
foreach y {4.5 22.5 40.5 58.5} {
    place npn1 -1.25 $y
    place rref 3.25 [expr {$y - 7.28}]
    collector -1.25 $y 0.925 {-7.0 -5.4}
    base -1.25 $y 0.925 -2.2 {-7.0 -5.4}

    paint_box m2 -0.4 [expr {$y - 0.785}] 4.45 [expr {$y + 0.77}]
    via via1 3.27 [expr {$y - 0.2}] 4.23 [expr {$y + 0.2}]
    paint_box m2 3.17 [expr {$y - 7.81}] 7.0 [expr {$y - 7.31}]
    via via1 3.27 [expr {$y - 7.76}] 4.23 [expr {$y - 7.36}]
    via via2 5.4 [expr {$y - 7.81}] 7.0 [expr {$y - 7.31}]
}
paint_box m3 -7.0 -11.0 -5.4 61.05
paint_box m3 5.4 -14.0 7.0 51.19

# VBIAS from the QREF column down to its decoupling under everything
paint_box m4 -7.0 -11.0 2.0 -9.0
via via3 -7.0 -11.0 -5.4 -9.0
# The kit allows 5625 um2 a MIM, so the 10 pF is four 41 um squares in a row
# with both plates strapped across the gaps.
foreach x {-85.0 -42.0 1.0 44.0} {
    place cdec $x -54.0
}
paint_box m5 -85.6 -54.6 85.6 -12.0
paint_box m6 -84.5 -35.0 84.5 -32.0
paint_box m6 -2.0 -35.0 2.0 -8.0
# TopMetal1 must enclose its vias by 0.42 um, hence the smaller via5 area
stack 4 5 -2.0 -11.0 2.0 -8.0
via via5 -1.4 -10.5 1.4 -8.5

# Ground rail, the capacitors' lower plate and the substrate ties
paint_box m4 -85.6 -14.0 85.6 -12.0
foreach x {-17.8 5.4 16.2} {
    via via3 $x -14.0 [expr {$x + 1.6}] -12.0
}
via via4 -85.0 -14.0 85.0 -12.0
foreach x {-45.5 -30.5 -0.5 29.5 44.5} {
    place ptap $x -13.5
    stack 1 4 [expr {$x + 0.08}] -13.42 [expr {$x + 0.92}] -12.58
}

# IF lines joining the cells
paint_box m4 -41.0 94.0 41.0 96.0
paint_box m4 -17.8 91.0 17.8 93.0
foreach x {-41.0 39.4} {
    via via3 $x 94.0 [expr {$x + 1.6}] 96.0
}
foreach x {-17.8 16.2} {
    via via3 $x 91.0 [expr {$x + 1.6}] 93.0
}

# RLP and RLN each as two halves in the order P N N P, centred on the IF axis
set load_width 4.0
paint_box m6 -16.0 102.4 16.0 106.4
foreach {x0 line} {-11.0 94.0 -5.0 91.0 1.0 91.0 7.0 94.0} {
    place rload $x0 98.0
    set centre [expr {$x0 + $load_width / 2}]
    paint_box m2 $x0 97.47 [expr {$x0 + $load_width}] 97.97
    via via1 $x0 97.52 [expr {$x0 + $load_width}] 97.92
    paint_box m3 [expr {$centre - 1.0}] $line [expr {$centre + 1.0}] 97.97
    via via2 [expr {$centre - 1.0}] 97.47 [expr {$centre + 1.0}] 97.97
    via via3 [expr {$centre - 1.0}] $line [expr {$centre + 1.0}] [expr {$line + 2.0}]

    paint_box m2 $x0 99.85 [expr {$x0 + $load_width}] 100.35
    via via1 $x0 99.9 [expr {$x0 + $load_width}] 100.3
    paint_box m3 [expr {$centre - 1.0}] 99.85 [expr {$centre + 1.0}] 104.9
    via via2 [expr {$centre - 1.0}] 99.85 [expr {$centre + 1.0}] 100.35
    stack 3 5 [expr {$centre - 1.0}] 102.9 [expr {$centre + 1.0}] 104.9
    via via5 [expr {$centre - 0.5}] 103.4 [expr {$centre + 0.5}] 104.4
}

# RF enters at the foot of each cell's outer edge, LO at its top
pin vdd m6 0.0 104.4
pin gnd m4 -70.0 -13.0
pin vbias m4 -4.2 -10.0
pin rf1 m3 -57.2 -2.0
pin rf2 m3 57.2 -2.0
pin ref1 m3 -9.8 30.0
pin ref2 m3 9.8 30.0
pin lop1 m3 -56.8 107.0
pin lon1 m3 -59.8 107.0
pin lop2 m3 56.8 107.0
pin lon2 m3 59.8 107.0
pin outp m4 -25.0 95.0
pin outn m4 -8.0 92.0

gds write mixer_core
quit -noprompt
