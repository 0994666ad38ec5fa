# ------------------------------------------------------------------------------
# varactor.tcl   varactor pair, mirrored about the tank axis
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

proc resistor {name l} {
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $l
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$p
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

# resistor column
set res_top     -8.2     ;# top edge of every resistor cell
set res_pitch   2.6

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

        # outer guard ring side down to the vdd bus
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

# shared centre ring to vdd
rect mcon -0.085 -6.0 0.085 6.0
rect metal1 -0.115 -7.6 0.115 6.445

# vdd bus below the row, clear of the bottom gate bars
rect metal1 -53.215 -7.6 53.215 -7.0

# vtune bar across both halves
rect metal2 -53.2 -0.25 53.2 0.25

# ---- Bias resistors ----

# R1, R2 (100 um) as two 50 um pieces and R3 (172.9 um) as four, in series, so
# the extracted bodies keep their length without bends.
set column {
    R1a -2 50     R1b -1 50     R4 0 9.3     R2b 1 50     R2a 2 50
    R3d 3 43.2    R3c 4 43.2    R3b 5 43.25  R3a 6 43.25
}
foreach {name slot l} $column {
    set x [expr {$slot * $res_pitch}]
    set cy [expr {$res_top - ($l + 5.71) / 2}]
    resistor $name $l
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
    rect metal1 [expr {$x - 0.2}] -64.5 [expr {$x + 0.2}] $ry
}
rect metal1 -6.0 -66.0 17.0 -64.5

# series links
foreach {a b end} {R1a R1b bottom R2a R2b bottom R3a R3b bottom R3c R3d bottom R3b R3c top} {
    set y0 [expr {$end eq "top" ? [set top($a)] + 0.04 : [set bottom($a)] - 1.955}]
    rect metal2 [expr {min($column_x($a), $column_x($b)) - 0.16}] $y0 \
        [expr {max($column_x($a), $column_x($b)) + 0.16}] [expr {$y0 + 1.915}]
}

# gp and gn feeds up to the bottom gate bars of M1 and M6
set y0 [expr {$top(R1a) + 1.9}]
rect metal2 [expr {$column_x(R1a) - 0.16}] $y0 [expr {$column_x(R1a) + 0.16}] -6.0
rect metal2 [expr {$column_x(R2a) - 0.16}] $y0 [expr {$column_x(R2a) + 0.16}] -6.0

# R3 from vdd
rect metal2 [expr {$column_x(R3a) - 0.16}] $y0 [expr {$column_x(R3a) + 0.16}] -6.99
rect via1 [expr {$column_x(R3a) - 0.13}] -7.45 [expr {$column_x(R3a) + 0.13}] -7.05

# vb on met3
foreach name {R1b R4 R2b R3d} {
    set x $column_x($name)
    rect via2 [expr {$x - 0.14}] [expr {$top($name) + 0.5}] [expr {$x + 0.14}] [expr {$top($name) + 1.5}]
}
rect metal3 [expr {$column_x(R1b) - 0.3}] [expr {$top(R4) + 0.4}] [expr {$column_x(R3d) + 0.3}] [expr {$top(R4) + 1.6}]

# R4 to vss below its ring
set x $column_x(R4)
set y1 [expr {$bottom(R4) - 1.955}]
rect metal2 [expr {$x - 0.16}] [expr {$bottom(R4) - 3.6}] [expr {$x + 0.16}] $y1
rect via1 [expr {$x - 0.13}] [expr {$bottom(R4) - 3.5}] [expr {$x + 0.13}] [expr {$bottom(R4) - 3.2}]

# ---- Ports ----

pin tp    metal5 -80.0 91.3 -70.0 93.3 1
pin tn    metal5 70.0 91.3 80.0 93.3 2
pin vtune metal2 -2.0 -0.2 2.0 0.2 3
pin vdd   metal1 -20.0 -7.5 -10.0 -7.1 4
pin vss   metal1 -5.0 -65.8 15.0 -64.7 5

# ---- Output ----

select top cell
gds write varactor.gds
quit -noprompt
