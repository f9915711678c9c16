# mixer_core drawn in Magic from the kit's PCell devices (build/layout/devices)

gds readonly true
foreach device {npn10 npn4 npn1 rdegen rref rload cload cdec ptap} {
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

# ---------------------------------------------------------------------------
# gilbert_cell, drawn with the core's centre to its right

load gilbert_cell -silent

set gnd_trunk {-10.6 -8.6}
set rf_trunk {-7.0 -5.0}
set lon_trunk {-9.6 -8.0}
set lop_trunk {-6.6 -5.0}
set nc1_trunk {23.0 25.0}
set nc2_trunk {26.0 28.0}
set reference_trunk {29.0 31.0}
set outp_trunk {10.0 11.6}
set outn_trunk {33.0 34.6}

# RF pair in the order Q1A Q2A Q2B Q1B from the top, so that Q1 and Q2 share
# one centroid. Each degeneration resistor lies under its transistor.
foreach {y pair} {31.5 q1 21.0 q2 10.5 q2 0.0 q1} {
    place npn10 0 $y
    place rdegen -4.175 [expr {$y - 4.94}]

    if {$pair eq "q1"} {
        collector 0 $y 17.575 $nc1_trunk
        base 0 $y 17.575 -2.2 $rf_trunk
    } else {
        collector 0 $y 17.575 $nc2_trunk
        base 0 $y 17.575 -2.2 $reference_trunk
    }

    # emitter out at the right on metal2, down on metal3 to the resistor
    paint_box m2 17.5 [expr {$y - 0.785}] 21.6 [expr {$y + 0.77}]
    paint_box m3 20.0 [expr {$y - 4.4}] 21.6 [expr {$y + 0.77}]
    via via2 20.0 [expr {$y - 0.785}] 21.6 [expr {$y + 0.77}]
    paint_box m2 -4.155 [expr {$y - 4.4}] 21.6 [expr {$y - 3.95}]
    via via1 -4.1 [expr {$y - 4.36}] 20.75 [expr {$y - 3.96}]
    via via2 20.0 [expr {$y - 4.4}] 21.6 [expr {$y - 3.95}]

    # resistor foot to ground
    paint_box m2 [lindex $gnd_trunk 0] [expr {$y - 5.45}] 20.805 [expr {$y - 4.99}]
    via via1 -4.1 [expr {$y - 5.42}] 20.75 [expr {$y - 5.02}]
    via via2 [lindex $gnd_trunk 0] [expr {$y - 5.45}] [lindex $gnd_trunk 1] [expr {$y - 4.99}]
}

# Quad as a cross-coupled 2 x 2: the collectors share a column, the emitters
# a row, and each LO phase sits on one diagonal, so that every device has one
# neighbour of the other phase beside it and one above or below.
# LOP and LON come down side by side at the cell's outer edge. Each phase has
# one short base strap and one that runs under the other column, so each
# crosses the OUTP trunk once and no RF net at all.
foreach {x y phase} {0 58.0 lop 16 58.0 lon 0 46.0 lon 16 46.0 lop} {
    place npn4 $x $y
    if {$x == 0} {
        collector $x $y 6.475 $outp_trunk
        base $x $y 6.475 -2.2 [set ${phase}_trunk]
    } else {
        collector $x $y 6.475 $outn_trunk
        base $x $y 6.475 -3.15 [set ${phase}_trunk]
    }
}
foreach {y trunk} [list 58.0 $nc1_trunk 46.0 $nc2_trunk] {
    paint_box m2 -0.925 [expr {$y - 0.785}] [lindex $trunk 1] [expr {$y + 0.77}]
    via via2 [lindex $trunk 0] [expr {$y - 0.785}] [lindex $trunk 1] [expr {$y + 0.77}]
}

foreach {trunk y1 y2} [list \
        $gnd_trunk -16.0 26.6  $rf_trunk -2.4 30.3  $reference_trunk 8.2 19.8 \
        $nc1_trunk 1.75 58.9  $nc2_trunk 12.25 46.9 \
        $lon_trunk 42.8 110.0  $lop_trunk 42.8 110.0 \
        $outp_trunk 47.75 68.0  $outn_trunk 47.75 65.0] {
    paint_box m3 [lindex $trunk 0] $y1 [lindex $trunk 1] $y2
}

# ---------------------------------------------------------------------------
# mixer_core: the two cells mirrored about the IF axis at x = 0

load mixer_core -silent
place gilbert_cell -42.6 0
place gilbert_cell 42.6 0 h

# QREF1 to QREF4 between the two RF pairs, one at the height of each RF
# transistor, so that the mirror averages the gradient the pairs see
foreach y {0.0 10.5 21.0 31.5} {
    place npn1 -1.25 $y
    place rref 3.25 [expr {$y - 1.3}]
    collector -1.25 $y 0.925 {-7.0 -5.4}
    base -1.25 $y 0.925 -2.2 {-7.0 -5.4}

    paint_box m2 -0.4 [expr {$y - 0.785}] 4.45 [expr {$y + 0.77}]
    via via1 3.27 [expr {$y + 0.345}] 4.23 [expr {$y + 0.745}]
    paint_box m2 3.17 [expr {$y - 1.8}] 7.0 [expr {$y - 1.36}]
    via via1 3.27 [expr {$y - 1.78}] 4.23 [expr {$y - 1.38}]
    via via2 5.4 [expr {$y - 1.8}] 7.0 [expr {$y - 1.36}]
}
paint_box m3 -7.0 -12.0 -5.4 34.2
paint_box m3 5.4 -16.0 7.0 31.5

# VBIAS from the QREF column down to its decoupling under everything
paint_box m4 -7.0 -12.0 3.0 -10.4
via via3 -7.0 -12.0 -5.4 -10.4
# The kit allows 5625 um2 a MIM, so the 10 pF is four 41 um squares with both
# plates strapped across the gaps.
foreach {x y} {-42.0 -102.0 1.0 -102.0 -42.0 -60.0 1.0 -60.0} {
    place cdec $x $y
}
paint_box m5 -42.6 -102.6 42.6 -14.0
paint_box m6 -3.0 -101.7 3.0 -9.0
paint_box m6 -41.7 -62.0 41.7 -59.0
# TopMetal1 must enclose its vias by 0.42 um, hence the smaller via5 area
stack 4 5 -3.0 -12.0 3.0 -9.0
via via5 -2.4 -11.5 2.4 -9.5

# Ground rail, the capacitor's lower plate and the substrate ties
paint_box m4 -53.2 -16.0 53.2 -14.0
foreach x {-53.2 5.4 51.6} {
    via via3 $x -16.0 [expr {$x + 1.6}] -14.0
}
via via4 -41.0 -16.0 41.0 -14.0
foreach x {-30.5 -0.5 29.5} {
    place ptap $x -15.5
    stack 1 4 [expr {$x + 0.08}] -15.42 [expr {$x + 0.92}] -14.58
}

# IF lines joining the cells
paint_box m4 -32.6 66.0 32.6 68.0
paint_box m4 -9.6 63.0 20.0 65.0
foreach x {-32.6 31.0} {
    via via3 $x 66.0 [expr {$x + 1.6}] 68.0
}
foreach x {-9.6 8.0} {
    via via3 $x 63.0 [expr {$x + 1.6}] 65.0
}

# RLP and RLN each as two halves in the order P N N P, centred on the IF axis
set load_width 4.0
paint_box m6 -46.0 75.0 46.0 79.0
foreach {x0 line} {-13.0 66.0 -6.0 63.0 1.0 63.0 8.0 66.0} {
    place rload $x0 70.0
    set centre [expr {$x0 + $load_width / 2}]
    paint_box m2 $x0 69.47 [expr {$x0 + $load_width}] 69.97
    via via1 $x0 69.52 [expr {$x0 + $load_width}] 69.92
    paint_box m3 [expr {$centre - 1.0}] $line [expr {$centre + 1.0}] 69.97
    via via2 [expr {$centre - 1.0}] 69.47 [expr {$centre + 1.0}] 69.97
    via via3 [expr {$centre - 1.0}] $line [expr {$centre + 1.0}] [expr {$line + 2.0}]

    paint_box m2 $x0 72.43 [expr {$x0 + $load_width}] 72.93
    via via1 $x0 72.48 [expr {$x0 + $load_width}] 72.88
    paint_box m3 [expr {$centre - 1.0}] 72.43 [expr {$centre + 1.0}] 77.5
    via via2 [expr {$centre - 1.0}] 72.43 [expr {$centre + 1.0}] 72.93
    stack 3 5 [expr {$centre - 1.0}] 75.5 [expr {$centre + 1.0}] 77.5
    via via5 [expr {$centre - 0.5}] 76.0 [expr {$centre + 0.5}] 77.0
}

# IF low-pass capacitors above the cells, upper plates on the VDD rail
place cload -44.0 82.0
place cload 18.2 82.0
paint_box m6 -43.7 78.5 -18.5 82.5
paint_box m6 18.5 78.5 43.7 82.5
paint_box m5 -32.6 66.0 -30.6 81.6
via via4 -32.6 66.0 -30.6 68.0
paint_box m5 18.0 63.0 20.0 81.6
via via4 18.0 63.0 20.0 65.0

pin vdd m6 0.0 77.0
pin gnd m4 -45.0 -15.0
pin vbias m4 -4.2 -11.2
pin rf1 m3 -48.6 15.0
pin rf2 m3 48.6 15.0
pin ref1 m3 -12.6 15.0
pin ref2 m3 12.6 15.0
pin lop1 m3 -48.4 100.0
pin lon1 m3 -51.4 100.0
pin lop2 m3 48.4 100.0
pin lon2 m3 51.4 100.0
pin outp m4 -20.0 67.0
pin outn m4 -6.5 64.0

gds write mixer_core
quit -noprompt
