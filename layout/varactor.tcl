# ------------------------------------------------------------------------------
# varactor.tcl   varactor pair and its bias, mirrored about the tank axis
# ------------------------------------------------------------------------------

# ---- Drawing procedures ----

# Coordinates are in um. side -1 draws the gp half, +1 its mirror (gn half).
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc mrect {side layer x1 y1 x2 y2} {
    if {$side > 0} {
        rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
    } else {
        rect $layer $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    port make $index
}

# Generated cells are centred on their origin; move the instance centre to x, y.
proc place {name x y {flip 0}} {
    select cell $name
    if {$flip} { sideways }
    set b [box values]
    set scale [cif scale out]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0 * $scale}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0 * $scale}]
    move to [format %.3fum [expr {[lindex $b 0] * $scale + $x - $cx}]] \
        [format %.3fum [expr {[lindex $b 1] * $scale + $y - $cy}]]
    select clear
}

proc pfet {name w l nf} {
    set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name {*}$p
}

# width is the kit's body width code: 0p35, 0p69 or 1p41
proc resistor {name l {width 0p35}} {
    set p [sky130::sky130_fd_pr__res_high_po_${width}_defaults]
    dict set p l $l
    magic::gencell sky130::sky130_fd_pr__res_high_po_${width} $name {*}$p
}

proc mim {name w n} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $w
    dict set p nx $n
    dict set p ny $n
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
}

# ---- Cell ----

box 0 0 0 0
load varactor
snap internal

# device row and array geometry
set fingers     12
set pitch       0.79     ;# finger pitch at L 0.5
set half_diff   5.5      ;# finger width 11 (132 / 12)
set ring        5.31     ;# guard ring centre from device centre
set ring_y      6.33
set array_x     43.095   ;# array centre from the axis; 6 um gap at the axis
set array_y     51.905
set array_half  40.095
set array_top   38.505

# resistor column and the parts below the row
set res_top     -8.2     ;# top edge of every resistor cell
set res_pitch   2.6
set vss_y       -66.0    ;# vss bus, met1, bottom edge
set ivb_y       -63.0    ;# vb line, met3
set node_y      -14.0    ;# node a bars, met2
set hold_x      33.0     ;# node a MIMs
set hold_y      -31.0

# ---- Half: coupling array, five varactors, gate wiring ----

foreach side {-1 1} gate {gp gn} tank {tp tn} array {C1 C2} {

    # coupling array, 3 x 3 MIMs of 24.07 um
    mim $array 24.07 3
    place $array [expr {$side * $array_x}] $array_y [expr {$side > 0}]

    # varactors, each sharing its guard ring with the next
    for {set k 0} {$k < 5} {incr k} {
        set name M[expr {$side < 0 ? $k + 1 : $k + 6}]
        set cx [expr {-($ring + 2 * $ring * $k)}]
        pfet $name 11 0.5 $fingers
        place $name [expr {$side * -$cx}] 0

        # Source and drain meet one met2 vtune bar at the row centre. Strips and
        # bars over the whole finger added fixed capacitance to the gate node.
        for {set j 0} {$j <= $fingers} {incr j} {
            set x [expr {$cx + ($j - $fingers / 2) * $pitch}]
            mrect $side metal1 [expr {$x - 0.145}] -0.3 [expr {$x + 0.145}] 0.3
            mrect $side via1 [expr {$x - 0.13}] -0.13 [expr {$x + 0.13}] 0.13
        }

        # gate bars, top and bottom, on met1 and met2
        foreach s {1 -1} {
            set y1 [expr {$s * 5.705}]
            set y2 [expr {$s * 6.105}]
            set lo [expr {min($y1, $y2)}]
            set hi [expr {max($y1, $y2)}]
            mrect $side metal1 [expr {$cx - 4.575}] $lo [expr {$cx + 4.575}] $hi
            mrect $side via1   [expr {$cx - 4.45}]  [expr {$lo + 0.07}] [expr {$cx + 4.45}] [expr {$hi - 0.07}]
            mrect $side metal2 [expr {$cx - 4.575}] $lo [expr {$cx + 4.575}] $hi

            # Stack to met4 only at the bar centre. Full-length met3 and met4 bars
            # add about 8 fF to each gate node, mostly to the substrate.
            mrect $side via2   [expr {$cx - 1.0}] [expr {$lo + 0.06}] [expr {$cx + 1.0}] [expr {$hi - 0.06}]
            mrect $side metal3 [expr {$cx - 1.1}] $lo [expr {$cx + 1.1}] $hi
            mrect $side via3   [expr {$cx - 1.0}] [expr {$lo + 0.04}] [expr {$cx + 1.0}] [expr {$hi - 0.04}]
            mrect $side metal4 [expr {$cx - 1.1}] $lo [expr {$cx + 1.1}] $hi
        }

        # gate strap on met4, bottom bar to the array
        mrect $side metal4 [expr {$cx - 0.25}] -6.105 [expr {$cx + 0.25}] 10.5

        # outer guard ring side down to the well bus
        set rx [expr {$cx - $ring}]
        mrect $side mcon [expr {$rx - 0.085}] -6.0 [expr {$rx + 0.085}] 6.0
        mrect $side metal1 [expr {$rx - 0.115}] -7.6 [expr {$rx + 0.115}] 6.445
    }

    # top plates to the gate bar, bottom plates to the tank bar
    set ax [expr {-$array_x}]
    foreach centre {-27.86 -0.73 26.4} {
        mrect $side metal4 [expr {$ax + $centre - 0.26}] 12.9 [expr {$ax + $centre + 0.26}] 13.5
    }
    foreach left {-14.685 12.445 39.575} right {-14.165 12.965 40.095} {
        mrect $side metal4 [expr {$ax + $left}] 90.3 [expr {$ax + $right}] 91.0
    }
    mrect $side metal4 [expr {$ax - 39.7}] 10.0 [expr {$ax + 38.24}] 13.0
    mrect $side metal4 [expr {$ax - $array_half}] 90.81 [expr {$ax + $array_half}] 93.81
    mrect $side via4 [expr {$ax - $array_half + 0.5}] 91.1 [expr {$ax + $array_half - 0.5}] 93.5
    mrect $side metal5 [expr {$ax - $array_half}] 90.81 [expr {$ax + $array_half}] 93.81
}

# shared centre ring to the well
rect mcon -0.085 -6.0 0.085 6.0
rect metal1 -0.115 -7.6 0.115 6.445

# well bus below the row, clear of the bottom gate bars
rect metal1 -53.215 -7.6 53.215 -7.0

# vtune bar across both halves
rect metal2 -53.2 -0.25 53.2 0.25

# ---- Resistor column ----

# R5, R6 (0.69 x 2 um) join each gate to its node a on vb, and R8 (10 um) feeds
# the well from vdd. Lengths keep their decimal point, because Tcl halves an
# integer length by integer division (35 to 17).
set column {
    R5 -2 2.0 0p69    R6 2 2.0 0p69    R8 6 10.0 0p35
}
foreach {name slot l width} $column {
    set x [expr {$slot * $res_pitch}]
    set cy [expr {$res_top - ($l + 5.71) / 2}]
    resistor $name $l $width
    place $name $x $cy
    set top($name) [expr {$cy + $l / 2}]
    set bottom($name) [expr {$cy - $l / 2}]
    set column_x($name) $x

    # terminals to met2
    foreach y0 [list [expr {$cy + $l / 2 - 0.055}] [expr {$cy - $l / 2 - 2.05}]] {
        rect metal1 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] [expr {$y0 + 2.105}]
        rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.155}] [expr {$x + 0.13}] [expr {$y0 + 1.95}]
        rect metal2 [expr {$x - 0.16}] [expr {$y0 + 0.095}] [expr {$x + 0.16}] [expr {$y0 + 2.01}]
    }

    # guard ring bottom to the vss bus
    set ry [expr {$cy - $l / 2 - 2.645}]
    rect mcon [expr {$x - 0.55}] [expr {$ry - 0.085}] [expr {$x + 0.55}] [expr {$ry + 0.085}]
    rect metal1 [expr {$x - 0.62}] [expr {$ry - 0.115}] [expr {$x + 0.62}] [expr {$ry + 0.115}]
    rect metal1 [expr {$x - 0.2}] [expr {$vss_y + 1.5}] [expr {$x + 0.2}] $ry
}
rect metal1 -50.0 $vss_y 50.0 [expr {$vss_y + 1.5}]

# R8 top to the well bus; vdd enters at its bottom
set y0 [expr {$top(R8) + 1.9}]
rect metal2 [expr {$column_x(R8) - 0.16}] $y0 [expr {$column_x(R8) + 0.16}] -6.99
rect via1 [expr {$column_x(R8) - 0.13}] -7.45 [expr {$column_x(R8) + 0.13}] -7.05

# ---- Half: gate feed, node a on vb ----

foreach side {-1 1} gate {gp gn} fast {R5 R6} hold {C3 C4} {

    # gate feed up to the bottom gate bar of M1 or M6
    set x $column_x($fast)
    rect metal2 [expr {$x - 0.16}] [expr {$top($fast) + 1.9}] [expr {$x + 0.16}] -6.0

    # node a bar from the fast resistor's bottom to the hold MIM, and a riser to the vb line
    set xa [expr {$side * $res_pitch}]
    mrect $side metal2 -31.0 [expr {$node_y - 0.4}] [expr {-$res_pitch + 0.16}] [expr {$node_y + 0.4}]
    rect metal2 [expr {$xa - 0.16}] [expr {$ivb_y - 0.5}] [expr {$xa + 0.16}] [expr {$node_y + 0.4}]
    rect via2 [expr {$xa - 0.14}] [expr {$ivb_y - 0.4}] [expr {$xa + 0.14}] [expr {$ivb_y + 0.4}]

    # hold MIM, top plate to node a over a via stack clear of the bottom plate
    mim $hold 30 1
    place $hold [expr {$side * $hold_x}] $hold_y [expr {$side > 0}]
    mrect $side metal3 -31.0 [expr {$node_y - 0.6}] -29.0 [expr {$node_y + 0.6}]
    mrect $side via2   -30.86 [expr {$node_y - 0.3}] -29.14 [expr {$node_y + 0.3}]
    mrect $side via3   -30.8 [expr {$node_y - 0.4}] -29.2 [expr {$node_y + 0.4}]
    mrect $side metal4 -31.0 [expr {$hold_y + 14.0}] -29.0 [expr {$node_y + 0.6}]

    # hold MIM bottom plate down to the vss bus
    mrect $side metal3 -34.0 [expr {$hold_y - 18.0}] -32.0 [expr {$hold_y - 15.0}]
    mrect $side via2   -33.86 [expr {$hold_y - 17.8}] -32.14 [expr {$hold_y - 17.0}]
    mrect $side metal2 -34.0 [expr {$vss_y + 0.2}] -32.0 [expr {$hold_y - 16.8}]
    mrect $side via1   -33.8 [expr {$vss_y + 0.4}] -32.2 [expr {$vss_y + 1.1}]
}

# vb line
rect metal3 -31.0 [expr {$ivb_y - 0.6}] [expr {$res_pitch + 0.6}] [expr {$ivb_y + 0.6}]

# ---- vb: R7 and C5 below the vss bus ----

set r7_y -71.0
resistor R7 1.4 1p41
place R7 0 $r7_y

# top terminal up to the vb line
rect via1 -0.5 [expr {$r7_y + 0.8}] 0.5 [expr {$r7_y + 2.6}]
rect metal2 -0.55 [expr {$r7_y + 0.7}] 0.55 [expr {$ivb_y + 0.5}]
rect via2 -0.4 [expr {$ivb_y - 0.4}] 0.4 [expr {$ivb_y + 0.4}]

# bottom terminal and guard ring to vss
rect mcon -0.6 [expr {$r7_y - 3.43}] 0.6 [expr {$r7_y - 3.26}]
rect metal1 -0.655 [expr {$r7_y - 3.46}] 0.655 [expr {$r7_y - 0.645}]
rect mcon -1.355 [expr {$r7_y - 1.0}] -1.185 [expr {$r7_y + 1.0}]
rect metal1 -1.4 [expr {$r7_y - 1.1}] -1.14 $vss_y
rect metal1 -1.4 [expr {$r7_y - 1.1}] -0.6 [expr {$r7_y - 0.8}]

set c5_x -30.0
set c5_y -82.0
mim C5 20 1
place C5 $c5_x $c5_y

# top plate to the vb line
rect metal4 [expr {$c5_x - 1.0}] [expr {$c5_y + 9.0}] [expr {$c5_x + 1.0}] [expr {$ivb_y + 0.6}]
rect via3 [expr {$c5_x - 0.8}] [expr {$ivb_y - 0.4}] [expr {$c5_x + 0.8}] [expr {$ivb_y + 0.4}]

# bottom plate up to the vss bus
rect metal3 [expr {$c5_x - 9.0}] [expr {$c5_y + 10.0}] [expr {$c5_x - 7.0}] [expr {$vss_y + 0.5}]
rect via2 [expr {$c5_x - 8.86}] [expr {$vss_y - 2.0}] [expr {$c5_x - 7.14}] [expr {$vss_y + 0.3}]
rect metal2 [expr {$c5_x - 9.0}] [expr {$vss_y - 2.1}] [expr {$c5_x - 7.0}] [expr {$vss_y + 1.4}]
rect via1 [expr {$c5_x - 8.8}] [expr {$vss_y + 0.2}] [expr {$c5_x - 7.2}] [expr {$vss_y + 1.2}]

# ---- Well filter MIM ----

set c6_x 30.0
set c6_y -87.0
mim C6 30 1
place C6 $c6_x $c6_y 1

# top plate over to a met2 riser at the right edge, up to the well bus
rect metal4 [expr {$c6_x + 14.0}] [expr {$c6_y - 1.0}] 51.0 [expr {$c6_y + 1.0}]
rect via3 49.2 [expr {$c6_y - 0.8}] 50.8 [expr {$c6_y + 0.8}]
rect metal3 49.0 [expr {$c6_y - 1.0}] 51.0 [expr {$c6_y + 1.0}]
rect via2 49.14 [expr {$c6_y - 0.86}] 50.86 [expr {$c6_y + 0.86}]
rect metal2 49.0 [expr {$c6_y - 1.0}] 51.0 -7.0
rect via1 49.2 -7.45 50.8 -7.15

# bottom plate up to the vss bus
rect metal3 [expr {$c6_x - 12.0}] [expr {$c6_y + 15.0}] [expr {$c6_x - 10.0}] [expr {$vss_y + 0.5}]
rect via2 [expr {$c6_x - 11.86}] [expr {$vss_y - 2.0}] [expr {$c6_x - 10.14}] [expr {$vss_y + 0.3}]
rect metal2 [expr {$c6_x - 12.0}] [expr {$vss_y - 2.1}] [expr {$c6_x - 10.0}] [expr {$vss_y + 1.4}]
rect via1 [expr {$c6_x - 11.8}] [expr {$vss_y + 0.2}] [expr {$c6_x - 10.2}] [expr {$vss_y + 1.2}]

# ---- Labels and ports ----

box values -8.0um -6.105um -7.0um -5.705um
label gp center metal2
box values 7.0um -6.105um 8.0um -5.705um
label gn center metal2
box values 20.0um -7.6um 21.0um -7.0um
label vw center metal1

pin tp    metal5 -80.0 91.3 -70.0 93.3 1
pin tn    metal5 70.0 91.3 80.0 93.3 2
pin vtune metal2 -2.0 -0.2 2.0 0.2 3
pin vdd   metal2 [expr {$column_x(R8) - 0.16}] [expr {$bottom(R8) - 1.9}] [expr {$column_x(R8) + 0.16}] [expr {$bottom(R8) - 0.1}] 4
pin vss   metal1 -5.0 [expr {$vss_y + 0.2}] 15.0 [expr {$vss_y + 1.3}] 5
pin ivb   metal3 -4.0 [expr {$ivb_y - 0.5}] -1.0 [expr {$ivb_y + 0.5}] 6

# ---- Output ----

select top cell
gds write varactor.gds
quit -noprompt
