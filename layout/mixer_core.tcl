# mixer_core drawn in Magic from the kit's PCell devices (build/layout/devices)

# VARIANT, set by make, is the number of Gilbert cells. Variant three has 7
# units a row, longer RD units and a smaller quad, RS and CC. Its trunks move in
# with the array and keep variant two's gaps to the array and to RD.
set variant [expr {[info exists env(VARIANT)] ? $env(VARIANT) : ""}]
switch -- $variant {
    two {
        set quad_device npn4
        set rd_device remitter
        set rs_device rdegen
        set cc_device ccouple
        set cp_device ""
        set units 10
        set rd_length 0.96
        set rd_x 37.74
        set emitter_trunk {34.1 35.7}
        set ground_trunk {38.8 40.4}
        set collector_trunk {41.0 42.6}
        set base_trunk {43.2 44.8}
        set quad_x 10.775
        set nc_riser {14.6 16.2}
        set lo_trunk {17.4 19.0}
        set rs_width 25.0
        set cc_size 74.0
        set cc_y -87.2
        set rail_low -92.0
        set cells {{-54.0 1} {54.0 -1}}
        set qref_columns {{0.0 1}}
        set qref_rows {-13.5 4.5 22.5 40.5}
        set ptaps {-45.5 -30.5 -0.5 29.5 44.5}
        set cdecs {-85.0 -42.0 1.0 44.0}
    }
    three {
        set quad_device npn3
        set rd_device remitter_three
        set rs_device rdegen_three
        set cc_device ccouple_three
        set cp_device cpeak_three
        set units 7
        set rd_length 1.6
        set rd_x 28.33
        set emitter_trunk {24.05 25.65}
        set ground_trunk {29.39 30.99}
        set collector_trunk {31.59 33.19}
        set base_trunk {33.79 35.39}
        set quad_x 8.925
        set nc_riser {12.75 14.35}
        set lo_trunk {15.55 17.15}
        set rs_width 16.7
        set cc_size 60.5
        set cc_y -109.7
        set cp_size 33.0
        set cp_y -46.2
        set rail_low -114.5
        set cells {{-89.18 1} {0.0 1} {89.18 -1}}
        set qref_columns {{-44.59 1} {44.59 -1}}
        set qref_rows {4.5 22.5}
        set ptaps {-89.68 -45.09 -0.5 44.09 88.68}
        set cdecs {-86.59 -43.59 2.59 45.59}
    }
    default {
        error "VARIANT must be two or three, not '$variant'"
    }
}

gds readonly true
foreach device [list $quad_device npn1 $rd_device $rs_device $cc_device {*}$cp_device rref rload cdec ptap] {
    gds read ../devices/$device.gds
}

# All coordinates are in um. Straps on metal2 run across, trunks on metal3 run
# up and down, and the lines that join the cells run across on metal4.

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

# ---------------------------------------------------------------------------
# gilbert_cell, drawn about its own vertical axis at x = 0
#
# The cell is drawn as two mirror images about its axis, so that nc1, the RF
# input rf and e1 on the left have the same wiring as nc2, the reference input
# and e2 on the right. Each fF of difference between nc1 and nc2, to ground or
# to any other net, puts about -80 dBm of fLO into the IF load. A SIDE of -1
# draws the left image of a shape given by its right-hand coordinates, about
# the vertical axis at x = AXIS.

proc side_box {layer side x1 y1 x2 y2 {axis 0.0}} {
    if {$side > 0} {
        paint_box $layer [expr {$axis + $x1}] $y1 [expr {$axis + $x2}] $y2
    } else {
        paint_box $layer [expr {$axis - $x2}] $y1 [expr {$axis - $x1}] $y2
    }
}

proc side_via {layer side x1 y1 x2 y2 {axis 0.0}} {
    if {$side > 0} {
        via $layer [expr {$axis + $x1}] $y1 [expr {$axis + $x2}] $y2
    } else {
        via $layer [expr {$axis - $x2}] $y1 [expr {$axis - $x1}] $y2
    }
}

proc orientation {side} {
    expr {$side > 0 ? "0" : "h"}
}

# A metal2 strap tapped by a metal3 trunk
proc trunk_tap {side trunk y1 y2} {
    side_via via2 $side [lindex $trunk 0] $y1 [lindex $trunk 1] $y2
}

proc trunk {side trunk y1 y2} {
    side_box m3 $side [lindex $trunk 0] $y1 [lindex $trunk 1] $y2
}

load gilbert_cell -silent

# Trunks beside the RF array, right-hand side, are set above in order from the
# array outwards, and rd_x is the outer end of each RD unit's body.

# RF pair as 4 rows of 10 (variant two) or 7 (three) Nx=1 units in the order
# Q1 Q2 Q2 Q1 from the bottom, so that both halves share the array's centroid.
# Each row is symmetric about the axis, and a Q1 row takes its base, emitter
# and collector out to the left trunks as a Q2 row does to the right ones. nc1
# and nc2 therefore meet the same straps, trunks and crossings, one row apart.
set array_x [expr {6.7 * ($units - 1) / 2}]
set columns {}
for {set k 0} {$k < $units} {incr k} {
    lappend columns [expr {-$array_x + 6.7 * $k}]
}
set rd_inner [expr {$rd_x - 0.08 - $rd_length}]
set row 0
foreach side {-1 1 1 -1} {
    set y [expr {9.0 * $row}]
    foreach x $columns {
        place npn1 $x $y
    }

    # collectors, out to the nc trunk of the row's side
    set end [expr {$array_x + 0.925}]
    paint_box m1 [expr {-$end}] [expr {$y + 1.0}] $end [expr {$y + 2.65}]
    paint_box m2 [expr {-$end}] [expr {$y + 1.85}] $end [expr {$y + 2.55}]
    via via1 [expr {-$end}] [expr {$y + 1.85}] $end [expr {$y + 2.55}]
    side_box m2 $side [expr {$array_x + 0.85}] [expr {$y + 1.85}] [lindex $collector_trunk 1] [expr {$y + 2.55}]
    trunk_tap $side $collector_trunk [expr {$y + 1.85}] [expr {$y + 2.55}]

    # bases, out to the rf or reference trunk
    set end [expr {$array_x + 0.975}]
    paint_box m1 [expr {-$end}] [expr {$y - 2.25}] $end [expr {$y - 1.02}]
    paint_box m2 [expr {-$end}] [expr {$y - 2.2}] $end [expr {$y - 1.5}]
    via via1 [expr {-$end}] [expr {$y - 2.2}] $end [expr {$y - 1.5}]
    side_box m2 $side [expr {$array_x + 0.85}] [expr {$y - 2.2}] [lindex $base_trunk 1] [expr {$y - 1.5}]
    trunk_tap $side $base_trunk [expr {$y - 2.2}] [expr {$y - 1.5}]

    # emitters joined along the row from one RD unit to the other, tapped by
    # the emitter trunk of the row's side
    paint_box m2 [expr {-$rd_inner}] [expr {$y - 0.785}] $rd_inner [expr {$y + 0.77}]
    trunk_tap $side $emitter_trunk [expr {$y - 0.785}] [expr {$y + 0.77}]

    # RD units at both ends, turned to run from the emitter strap to the
    # ground trunk outside them
    place $rd_device $rd_x [expr {$y - 1.0}] 270
    place $rd_device [expr {-$rd_x}] [expr {$y - 1.0}] 270h
    foreach side_of_row {-1 1} {
        foreach x1 [list [expr {$rd_inner - 0.4}] [expr {$rd_x + 0.08}]] {
            side_box m1 $side_of_row $x1 [expr {$y - 0.785}] [expr {$x1 + 0.4}] [expr {$y + 0.77}]
            side_via via1 $side_of_row $x1 [expr {$y - 0.785}] [expr {$x1 + 0.4}] [expr {$y + 0.77}]
        }
        side_box m2 $side_of_row [expr {$rd_x + 0.08}] [expr {$y - 0.785}] [lindex $ground_trunk 1] [expr {$y + 0.77}]
        trunk_tap $side_of_row $ground_trunk [expr {$y - 0.785}] [expr {$y + 0.77}]
    }

    incr row
}

# Grounded metal1 and metal2 shields between the rows and above and below the
# array. Without them nc1, whose rows are the outer two, faces open space and
# one base fewer than nc2, about 1 fF more to ground and 1.4 fF less to its own
# base than its mirror.
foreach y {-4.325 4.675 13.675 22.675 31.675} {
    set end [expr {$array_x + 3.25}]
    paint_box m1 [expr {-$end}] [expr {$y - 0.35}] $end [expr {$y + 0.35}]
    via via1 [expr {-$end}] [expr {$y - 0.35}] $end [expr {$y + 0.35}]
    paint_box m2 [expr {-[lindex $ground_trunk 1]}] [expr {$y - 0.35}] [lindex $ground_trunk 1] [expr {$y + 0.35}]
    foreach side {-1 1} {
        trunk_tap $side $ground_trunk [expr {$y - 0.35}] [expr {$y + 0.35}]
    }
}

# Both sides' trunks span the same heights, though the reference input and nc2
# would need less, so that each trunk is the other's mirror image.
foreach side {-1 1} {
    trunk $side $emitter_trunk -7.42 27.77
    trunk $side $ground_trunk $rail_low 32.025
    trunk $side $collector_trunk -4.5 33.6
    trunk $side $base_trunk -4.5 33.6
}

# ---------------------------------------------------------------------------
# Quad as a cross-coupled 2 x 2 above the array: nc1 is the left column (Q3
# over Q4) and nc2 the right (Q5 over Q6), each LO phase on one diagonal. The
# right column is the left one mirrored, with LOP and LON exchanged. Each
# device's inner emitter stays 5.225 um from the axis in both variants, and its
# outer one is at quad_x.

set quad_outer [expr {$quad_x + 0.925}]
set quad_bottom 39.0
set quad_top 49.0

# nc leaves its array trunk above the array and rises beside its column
foreach side {-1 1} {
    side_box m4 $side [lindex $nc_riser 0] 32.0 [lindex $collector_trunk 1] 33.6
    foreach column [list $nc_riser $collector_trunk] {
        side_via via3 $side [lindex $column 0] 32.0 [lindex $column 1] 33.6
    }
    trunk $side $nc_riser 32.0 [expr {$quad_top + 0.77}]
    trunk $side $lo_trunk [expr {$quad_bottom - 3.6}] 58.0
}

foreach y [list $quad_bottom $quad_top] {
    place $quad_device [expr {-$quad_x}] $y
    place $quad_device $quad_x $y h

    foreach side {-1 1} {
        # collector, base and emitter bars of the column's device
        side_box m1 $side 4.3 [expr {$y + 1.0}] $quad_outer [expr {$y + 2.65}]
        side_via via1 $side 4.3 [expr {$y + 1.85}] $quad_outer [expr {$y + 2.55}]
        side_box m1 $side 4.25 [expr {$y - 2.25}] [expr {$quad_outer + 0.05}] [expr {$y - 1.02}]
        side_via via1 $side 4.25 [expr {$y - 2.2}] [expr {$quad_outer + 0.05}] [expr {$y - 1.5}]
        side_box m2 $side 4.3 [expr {$y - 0.785}] [lindex $nc_riser 1] [expr {$y + 0.77}]
        trunk_tap $side $nc_riser [expr {$y - 0.785}] [expr {$y + 0.77}]
    }

    # OUTP joins the top row's collectors and OUTN the bottom row's, across
    # the axis
    paint_box m2 [expr {-$quad_outer}] [expr {$y + 1.85}] $quad_outer [expr {$y + 2.55}]
}

# Top row: each base strap comes in from its own LO trunk
foreach side {-1 1} {
    side_box m2 $side 4.0 [expr {$quad_top - 2.2}] [lindex $lo_trunk 1] [expr {$quad_top - 1.5}]
    trunk_tap $side $lo_trunk [expr {$quad_top - 2.2}] [expr {$quad_top - 1.5}]
}

# Bottom row: the near strap under each device is its own base, and the far
# strap carries the other phase in from the LO trunk on its side. The two
# phases cross at the axis, LOP on metal3 and LON on metal4 along mirrored
# paths, so that each column sees its own phase near and the other far.
set near [list [expr {$quad_bottom - 2.2}] [expr {$quad_bottom - 1.5}]]
set far [list [expr {$quad_bottom - 3.6}] [expr {$quad_bottom - 2.9}]]
foreach side {-1 1} {
    side_box m2 $side 4.0 [lindex $near 0] [expr {$quad_outer + 0.1}] [lindex $near 1]
    side_box m2 $side 4.0 [lindex $far 0] [lindex $lo_trunk 1] [lindex $far 1]
    trunk_tap $side $lo_trunk {*}$far
}

# LOP from the left far strap to the right near strap, on metal3
set near_low [lindex $near 0]
set near_high [lindex $near 1]
set far_low [lindex $far 0]
set far_high [lindex $far 1]
via via2 -5.6 $far_low -4.0 $far_high
paint_box m3 -5.6 $far_low 3.0 $far_high
paint_box m3 1.4 $far_low 3.0 $near_high
paint_box m3 1.4 $near_low 5.6 $near_high
via via2 4.0 $near_low 5.6 $near_high

# LON from the right far strap to the left near strap, the same path mirrored
# on metal4
stack 2 4 4.0 $far_low 5.6 $far_high
paint_box m4 -3.0 $far_low 5.6 $far_high
paint_box m4 -3.0 $far_low -1.4 $near_high
paint_box m4 -5.6 $near_low -1.4 $near_high
stack 2 4 -5.6 $near_low -4.0 $near_high

# OUTP leaves on metal3 and OUTN on metal5, both up the axis, so that neither
# passes one column closer than the other
set outn_y [expr {$quad_bottom + 1.85}]
set outp_y [expr {$quad_top + 1.85}]
stack 2 5 -0.8 $outn_y 0.8 [expr {$outn_y + 0.7}]
paint_box m5 -0.8 $outn_y 0.8 64.0
via via2 -0.8 $outp_y 0.8 [expr {$outp_y + 0.7}]
paint_box m3 -0.8 $outp_y 0.8 67.0

# ---------------------------------------------------------------------------
# RS and CC below the array, and CP in variant three, away from every nc, base
# and LO wire. RS takes e1 on its upper bar and es on its lower bar. CC has es
# on its top plate and e2 on its bottom plate, and CP has es and e1 in the same
# order. Each bar of RS is strapped along its full width, as its metal1 alone
# would add 9 ohm end to end to RS's own 8 ohm in variant two, and 6 ohm to its
# 12 ohm in three.
set rs_y -8.0
set rs_bar [expr {$rs_width / 2 - 0.02}]
place $rs_device [expr {-$rs_width / 2}] $rs_y
paint_box m2 [expr {-[lindex $emitter_trunk 1]}] [expr {$rs_y + 0.58}] $rs_bar [expr {$rs_y + 1.28}]
via via1 [expr {-$rs_bar}] [expr {$rs_y + 0.58}] $rs_bar [expr {$rs_y + 0.98}]
trunk_tap -1 $emitter_trunk [expr {$rs_y + 0.58}] [expr {$rs_y + 1.28}]

# es climbs from the lower bar to TopMetal1 and down onto the top plate below,
# CC's in variant two and CP's in three
paint_box m2 [expr {-$rs_bar}] [expr {$rs_y - 4.0}] $rs_bar [expr {$rs_y - 0.08}]
via via1 [expr {-$rs_bar}] [expr {$rs_y - 0.48}] $rs_bar [expr {$rs_y - 0.08}]
stack 2 5 [expr {-$rs_bar}] [expr {$rs_y - 4.0}] $rs_bar [expr {$rs_y - 0.8}]
via via5 [expr {0.7 - $rs_bar}] [expr {$rs_y - 3.4}] [expr {$rs_bar - 0.7}] [expr {$rs_y - 1.4}]
paint_box m6 [expr {-$rs_bar}] -16.0 $rs_bar [expr {$rs_y - 0.8}]

place $cc_device [expr {-$cc_size / 2}] $cc_y
set cc_top [expr {$cc_y + $cc_size}]

# e2 reaches CC's bottom plate just above the MIM
trunk 1 $emitter_trunk [expr {$cc_top + 0.1}] -7.42
stack 3 5 [lindex $emitter_trunk 0] [expr {$cc_top + 0.1}] [lindex $emitter_trunk 1] [expr {$cc_top + 1.7}]

# In variant three CP takes the place under RS that CC has in variant two, and
# CC, the ground rail and the decoupling row move down by CP's 33 um and a 3 um
# gap. CP's bottom plate meets e1 at the foot of e1's own trunk, and its
# capacitance to ground on e1 offsets part of CC's on e2. es runs on down
# TopMetal1 from CP's top plate to CC's.
if {$cp_device ne ""} {
    place $cp_device [expr {-$cp_size / 2}] $cp_y
    set cp_top [expr {$cp_y + $cp_size}]
    trunk -1 $emitter_trunk [expr {$cp_top + 0.1}] -7.42
    stack 3 5 [expr {-[lindex $emitter_trunk 1]}] [expr {$cp_top + 0.1}] [expr {-[lindex $emitter_trunk 0]}] [expr {$cp_top + 1.7}]
    side_box m5 -1 [expr {$cp_size / 2}] [expr {$cp_top + 0.1}] [lindex $emitter_trunk 1] [expr {$cp_top + 1.7}]
    paint_box m6 [expr {-$rs_bar}] [expr {$cc_top - 1.0}] $rs_bar [expr {$cp_y + 1.0}]
}

# ---------------------------------------------------------------------------
# mixer_core: the cells mirrored about the IF axis at x = 0. In variant three
# the middle cell sits on the axis and the outer two are mirror images.

load mixer_core -silent
foreach cell $cells {
    lassign $cell x side
    place gilbert_cell $x 0 [orientation $side]
}
set cell_x [lindex $cells end 0]
set rail_high [expr {$rail_low + 2.0}]
set cdec_y [expr {$rail_low - 42.0}]

# QREF1 to QREF4 in the gaps between the RF arrays, as one column in variant
# two and as two mirrored columns of two units in three. The units are spread
# over the arrays' height so that their centroid is the arrays' and the mirror
# averages the gradient the arrays see.
foreach column $qref_columns {
    lassign $column axis side
    foreach y $qref_rows {
        place npn1 [expr {$axis - 1.25 * $side}] $y [orientation $side]
        place rref [expr {$axis + 3.25 * $side}] [expr {$y - 7.28}] [orientation $side]

        side_box m1 $side -2.175 [expr {$y + 1.0}] -0.325 [expr {$y + 2.65}] $axis
        side_box m2 $side -7.0 [expr {$y + 1.85}] -0.325 [expr {$y + 2.55}] $axis
        side_via via1 $side -2.175 [expr {$y + 1.85}] -0.325 [expr {$y + 2.55}] $axis
        side_via via2 $side -7.0 [expr {$y + 1.85}] -5.4 [expr {$y + 2.55}] $axis

        side_box m1 $side -2.225 [expr {$y - 2.25}] -0.275 [expr {$y - 1.02}] $axis
        side_box m2 $side -7.0 [expr {$y - 2.2}] -0.275 [expr {$y - 1.5}] $axis
        side_via via1 $side -2.225 [expr {$y - 2.2}] -0.275 [expr {$y - 1.5}] $axis
        side_via via2 $side -7.0 [expr {$y - 2.2}] -5.4 [expr {$y - 1.5}] $axis

        side_box m2 $side -0.4 [expr {$y - 0.785}] 4.45 [expr {$y + 0.77}] $axis
        side_via via1 $side 3.27 [expr {$y - 0.2}] 4.23 [expr {$y + 0.2}] $axis
        side_box m2 $side 3.17 [expr {$y - 7.81}] 7.0 [expr {$y - 7.31}] $axis
        side_via via1 $side 3.27 [expr {$y - 7.76}] 4.23 [expr {$y - 7.36}] $axis
        side_via via2 $side 5.4 [expr {$y - 7.81}] 7.0 [expr {$y - 7.31}] $axis
    }
    set top [lindex $qref_rows end]
    side_box m3 $side -7.0 -27.0 -5.4 [expr {$top + 2.55}] $axis
    side_box m3 $side 5.4 $rail_low 7.0 [expr {$top - 7.31}] $axis

    # VBIAS from the column down to its decoupling under everything
    side_box m4 $side -7.0 -27.0 2.0 -25.0 $axis
    side_via via3 $side -7.0 -27.0 -5.4 -25.0 $axis
    paint_box m6 [expr {$axis - 2.0}] [expr {$cdec_y + 19.0}] [expr {$axis + 2.0}] -24.0
    # TopMetal1 must enclose its vias by 0.42 um, hence the smaller via5 area
    stack 4 5 [expr {$axis - 2.0}] -27.0 [expr {$axis + 2.0}] -24.0
    via via5 [expr {$axis - 1.4}] -26.5 [expr {$axis + 1.4}] -24.5
}

# The kit allows 5625 um2 a MIM, so the 10 pF is four 41 um squares in a row
# with both plates strapped across the gaps. The row is placed so that each
# VBIAS riser comes down over a gap, as TopMetal1 must keep 0.6 um from a MIM
# that it does not overlap.
foreach x $cdecs {
    place cdec $x $cdec_y
}
set cdec_left [lindex $cdecs 0]
set cdec_right [expr {[lindex $cdecs end] + 41.0}]
paint_box m5 [expr {$cdec_left - 0.6}] [expr {$cdec_y - 0.6}] [expr {$cdec_right + 0.6}] $rail_high
paint_box m6 [expr {$cdec_left + 0.5}] [expr {$cdec_y + 19.0}] [expr {$cdec_right - 0.5}] [expr {$cdec_y + 22.0}]

# Ground rail, the capacitors' lower plate and the substrate ties. The rail
# takes each cell's two ground trunks and each QREF column's.
set rail_x [expr {$cell_x + [lindex $base_trunk 1] + 0.2}]
paint_box m4 [expr {-$rail_x}] $rail_low $rail_x $rail_high
foreach cell $cells {
    set x [lindex $cell 0]
    foreach trunk_x [list [expr {$x - [lindex $ground_trunk 1]}] [expr {$x + [lindex $ground_trunk 0]}]] {
        via via3 $trunk_x $rail_low [expr {$trunk_x + 1.6}] $rail_high
    }
}
foreach column $qref_columns {
    lassign $column axis side
    side_via via3 $side 5.4 $rail_low 7.0 $rail_high $axis
}
via via4 $cdec_left $rail_low $cdec_right $rail_high
foreach x $ptaps {
    place ptap $x [expr {$rail_low + 0.5}]
    stack 1 4 [expr {$x + 0.08}] [expr {$rail_low + 0.58}] [expr {$x + 0.92}] [expr {$rail_low + 1.42}]
}

# IF lines from each cell's axis to the loads
set outp_line {65.0 67.0}
set outn_line {62.0 64.0}
paint_box m4 [expr {-$cell_x - 0.8}] [lindex $outp_line 0] [expr {$cell_x + 0.8}] [lindex $outp_line 1]
paint_box m4 [expr {-$cell_x - 0.8}] [lindex $outn_line 0] [expr {$cell_x + 0.8}] [lindex $outn_line 1]
foreach cell $cells {
    set x [lindex $cell 0]
    via via3 [expr {$x - 0.8}] [lindex $outp_line 0] [expr {$x + 0.8}] [lindex $outp_line 1]
    via via4 [expr {$x - 0.8}] [lindex $outn_line 0] [expr {$x + 0.8}] [lindex $outn_line 1]
}

# RLP and RLN each as two halves in the order P N N P, centred on the IF axis
set load_width 4.0
set load_y 69.0
paint_box m6 -16.0 [expr {$load_y + 4.4}] 16.0 [expr {$load_y + 8.4}]
foreach {x0 line} [list -11.0 [lindex $outp_line 0] -5.0 [lindex $outn_line 0] \
        1.0 [lindex $outn_line 0] 7.0 [lindex $outp_line 0]] {
    place rload $x0 $load_y
    set centre [expr {$x0 + $load_width / 2}]
    paint_box m2 $x0 [expr {$load_y - 0.53}] [expr {$x0 + $load_width}] [expr {$load_y - 0.03}]
    via via1 $x0 [expr {$load_y - 0.48}] [expr {$x0 + $load_width}] [expr {$load_y - 0.08}]
    paint_box m3 [expr {$centre - 1.0}] $line [expr {$centre + 1.0}] [expr {$load_y - 0.03}]
    via via2 [expr {$centre - 1.0}] [expr {$load_y - 0.53}] [expr {$centre + 1.0}] [expr {$load_y - 0.03}]
    via via3 [expr {$centre - 1.0}] $line [expr {$centre + 1.0}] [expr {$line + 2.0}]

    paint_box m2 $x0 [expr {$load_y + 1.85}] [expr {$x0 + $load_width}] [expr {$load_y + 2.35}]
    via via1 $x0 [expr {$load_y + 1.9}] [expr {$x0 + $load_width}] [expr {$load_y + 2.3}]
    paint_box m3 [expr {$centre - 1.0}] [expr {$load_y + 1.85}] [expr {$centre + 1.0}] [expr {$load_y + 6.9}]
    via via2 [expr {$centre - 1.0}] [expr {$load_y + 1.85}] [expr {$centre + 1.0}] [expr {$load_y + 2.35}]
    stack 3 5 [expr {$centre - 1.0}] [expr {$load_y + 4.9}] [expr {$centre + 1.0}] [expr {$load_y + 6.9}]
    via via5 [expr {$centre - 0.5}] [expr {$load_y + 5.4}] [expr {$centre + 0.5}] [expr {$load_y + 6.4}]
}

# RF enters at the foot of the base trunk on each cell's nc1 side and the
# reference input at the foot of the other, LO at the top of its trunks. Cell
# N, counted from the left, takes rfN, refN, lopN and lonN.
pin vdd m6 0.0 [expr {$load_y + 6.4}]
pin gnd m4 -70.0 [expr {$rail_low + 1.0}]
lassign [lindex $qref_columns 0] axis side
pin vbias m4 [expr {$axis - 4.2 * $side}] -26.0
set base_centre [expr {([lindex $base_trunk 0] + [lindex $base_trunk 1]) / 2}]
set lo_centre [expr {([lindex $lo_trunk 0] + [lindex $lo_trunk 1]) / 2}]
set number 0
foreach cell $cells {
    lassign $cell x side
    pin rf[incr number] m3 [expr {$x - $base_centre * $side}] -3.8
}
set number 0
foreach cell $cells {
    lassign $cell x side
    pin ref[incr number] m3 [expr {$x + $base_centre * $side}] -3.8
}
set number 0
foreach cell $cells {
    lassign $cell x side
    incr number
    pin lop$number m3 [expr {$x - $lo_centre * $side}] 57.3
    pin lon$number m3 [expr {$x + $lo_centre * $side}] 57.3
}
pin outp m4 -25.0 66.0
pin outn m4 -25.0 63.0

gds write mixer_core
quit -noprompt
