# ------------------------------------------------------------------------------
# bandsw.tcl   band switch between its DC blocks, mirrored about x = 0
# ------------------------------------------------------------------------------

# ---- Drawing procedures ----

# Coordinates are in um.
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {kind x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    sky130::${kind}_draw
}

# via1 whose wider metal enclosure runs along y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    port make $index
}

# kit device with its centre on (cx, cy), turned or mirrored first
proc device {generator name cx cy params {turn ""}} {
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__${generator}_defaults] $params]
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$params
    select cell $name
    if {$turn eq "rotate"} { clockwise 90 }
    if {$turn eq "mirror"} { sideways }
    select clear
    select cell $name
    set b [box values]
    set scale [cif scale out]
    set x [expr {[lindex $b 0] * $scale + $cx - ([lindex $b 0] + [lindex $b 2]) / 2.0 * $scale}]
    set y [expr {[lindex $b 1] * $scale + $cy - ([lindex $b 1] + [lindex $b 3]) / 2.0 * $scale}]
    move to [format %.3fum $x] [format %.3fum $y]
    select clear
}

# met2 drop from (x, y) to the net's met3 track in a channel
proc stub {channel net x y} {
    global tracks reach
    set track [dict get $tracks($channel) $net]
    rect metal2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $track
    via via2 [expr {$x - 0.14}] [expr {$track - 0.14}] [expr {$x + 0.14}] [expr {$track + 0.14}]
    lappend reach($channel,$net) $x
}

# met4 drop from a MIM plate to the net's met3 track
proc strap {channel net x y width} {
    global tracks reach
    set track [dict get $tracks($channel) $net]
    rect metal4 [expr {$x - $width / 2.0}] $y [expr {$x + $width / 2.0}] $track
    via via3 [expr {$x - 0.16}] [expr {$track - 0.16}] [expr {$x + 0.16}] [expr {$track + 0.16}]
    lappend reach($channel,$net) $x
}

# row transistor hung from the row line
# nf 1: source left, drain right; nf 2: sources outside, drain in the middle.
# The bottom gate contact drops to the lower channel; with two fingers the
# top contact, which feeds the other finger, loops round the right side to it.
proc transistor {type name cx w nf source drain gate tie} {
    global row_top
    set pmos   [expr {$type eq "pfet_01v8"}]
    set ring_y [expr {$w / 2.0 + ($pmos ? 0.915 : 0.87)}]
    set pad    [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}]
    set ring_x [expr {$nf == 1 ? 0.875 : 1.135}]
    set cy     [expr {$row_top - $ring_y}]
    device $type $name $cx $cy [list w $w l 0.15 nf $nf]

    # sources and drains up
    if {$nf == 1} {
        set strips [list [expr {$cx - 0.22}] $source [expr {$cx + 0.22}] $drain]
    } else {
        set strips [list [expr {$cx - 0.48}] $source $cx $drain [expr {$cx + 0.48}] $source]
    }
    foreach {x net} $strips {
        via1 $x $cy
        stub upper $net $x $cy
    }

    # guard ring to the source
    if {$tie} {
        set rx [expr {$cx - $ring_x}]
        rect mcon $rx [expr {$cy - 0.3}] [expr {$rx + 0.17}] [expr {$cy + 0.3}]
        rect metal1 [expr {$rx - 0.03}] [expr {$cy - 0.36}] [expr {$rx + 0.2}] [expr {$cy + 0.36}]
        rect metal1 [expr {$rx - 0.03}] [expr {$cy - 0.14}] [lindex $strips 0] [expr {$cy + 0.14}]
    }

    # gate down
    set gx  [expr {$nf == 1 ? $cx : $cx - 0.24}]
    set low [expr {$cy - $ring_y - 0.6}]
    rect metal1 [expr {$gx - 0.13}] $low [expr {$gx + 0.13}] [expr {$cy - $pad}]
    via1 $gx $low
    stub lower $gate $gx $low

    # A single finger's top contact carries nothing, so it is grown to the
    # minimum met1 area.
    if {$nf == 1} {
        rect metal1 [expr {$cx - 0.145}] [expr {$cy + $pad - 0.115}] [expr {$cx + 0.145}] [expr {$cy + $pad + 0.25}]
    }
    if {$nf == 2} {
        set tx   [expr {$cx + 0.24}]
        set high [expr {$cy + $ring_y + 0.3}]
        set side [expr {$cx + $ring_x + 0.3}]
        rect metal1 [expr {$tx - 0.13}] [expr {$cy + $pad}] [expr {$tx + 0.13}] [expr {$high + 0.26}]
        rect metal1 [expr {$tx - 0.13}] $high [expr {$side + 0.26}] [expr {$high + 0.26}]
        rect metal1 $side [expr {$low - 0.13}] [expr {$side + 0.26}] [expr {$high + 0.26}]
        rect metal1 $gx [expr {$low - 0.13}] [expr {$side + 0.26}] [expr {$low + 0.13}]
    }
}

# row resistor hung from the row line; returns its two via heights
proc resistor {name cx l {generator res_high_po_0p35}} {
    global row_top
    set cy [expr {$row_top - $l / 2.0 - 2.73}]
    device $generator $name $cx $cy [list l $l]
    list [expr {$cy + $l / 2.0 + 1.8}] [expr {$cy - $l / 2.0 - 1.8}]
}

proc resistor_ends {name cx l top bottom {generator res_high_po_0p35}} {
    lassign [resistor $name $cx $l $generator] y_top y_bottom
    via1 $cx $y_top
    via1 $cx $y_bottom
    stub upper $top $cx $y_top
    stub lower $bottom $cx $y_bottom
}

# row MIM, top plate to its track, bottom plate to vss
proc mim {name side cx channel net} {
    global row_top
    set cy [expr {$row_top - $side / 2.0 - 0.2}]
    device cap_mim_m3_1 $name $cx $cy [list w $side l $side]
    set plate [expr {$cx - 0.73}]
    if {$channel eq "upper"} {
        strap upper $net $plate [expr {$cy + $side / 2.0 - 1.0}] 0.6
    } else {
        strap lower $net $plate [expr {$cy - $side / 2.0 + 1.0}] 0.6
    }
    strap upper vss [expr {$cx + $side / 2.0 + 0.71}] [expr {$cy + $side / 2.0 - 1.0}] 0.4
}

# ---- Cell ----

box 0 0 0 0
load bandsw
snap internal

set array_x      69.12    ;# Cb array centre; its met3 ends 8 um from the axis
set array_half   61.12
set switch_pitch 4.98     ;# guard rings shared between neighbours
set pulldown_y   -25.0
set pulldown_x   1.53     ;# the two pull-downs share their inner ring
set row_top      -72.5

# channel tracks: upper for sources, drains and resistor tops; lower for gates
# The mid-pull legs, one a side of the axis, share their heights.
set tracks(upper) {vss -60.0 vdd -61.0 bandb -62.0 gsw_d -63.0 pdg_d -64.0 nx -65.0
                   pullb -66.0 pull -67.0 stack1 -68.0 stack2 -69.0
                   upa -70.0 upb -70.0 downa -71.0 downb -71.0}
# en is kept off bandb's neighbours: beside it, 15 fF of track coupling kicked bandb 67 mV
# over vdd at every enable (start-up bench, ff_cold)
set tracks(lower) {en -102.5 band -103.5 vm -104.5 bandb -105.5 vlow -106.5 gsw -107.5 pdg -108.5
                   fs -109.5 pullb -110.5 pull -111.5}

# ---- DC blocks Cb1 (la to sa) and Cb2 (lb to sb) ----

# Each is a 4 x 4 array of 27.8 um MIMs, 25 pF. Bottom plates are joined on
# met3 across the whole array and top plates by a met5 sheet over it, so that
# the tank current spreads through sheets rather than the generator's strips.
foreach side {-1 1} array {Cb1 Cb2} turn {"" mirror} {
    set ax [expr {$side * $array_x}]
    device cap_mim_m3_1 $array $ax 0 {w 27.8 l 27.8 nx 4 ny 4} $turn

    rect metal3 [expr {$ax - $array_half}] -58.2 [expr {$ax + $array_half}] 58.2

    foreach column {-47.02 -16.16 14.70 45.56} {
        foreach row {-44.1 -14.7 14.7 44.1} {
            set x [expr {$ax - $side * $column}]
            via via4 [expr {$x - 10.0}] [expr {$row - 10.0}] [expr {$x + 10.0}] [expr {$row + 10.0}]
        }
    }
    rect metal5 [expr {$ax - $array_half}] -58.2 [expr {$ax + $array_half}] 58.2
}

# ---- Switch M1..M8 ----

# Eight W 75 / L 0.15 devices of 8 fingers (600 um for Ron), turned so that
# their strips run across the axis: one set is drawn out to the sa bus on the
# left, the other to the sb bus on the right, each only over its own half of
# the strip. Which set goes left alternates from device to device, so sa and
# sb see the same strips.
for {set k 0} {$k < 8} {incr k} {
    set y [expr {($k - 3.5) * $switch_pitch}]
    device nfet_01v8 M[expr {$k + 1}] 0 $y {w 9.375 l 0.15 nf 8} rotate

    for {set j -4} {$j <= 4} {incr j} {
        set ys [expr {$y + $j * 0.48}]
        set s  [expr {($j + $k) % 2 == 0 ? -1 : 1}]
        rect metal1 [expr {$s * 4.56}] [expr {$ys - 0.13}] [expr {$s * 0.24}] [expr {$ys + 0.13}]
        rect metal2 [expr {$s * 6.0}] [expr {$ys - 0.13}] [expr {$s * 0.24}] [expr {$ys + 0.13}]
        rect via1 [expr {$s * 4.5}] [expr {$ys - 0.13}] [expr {$s * 0.3}] [expr {$ys + 0.13}]
    }
}

# gate bars on both ends of the fingers, joined below the switch as gsw
foreach s {-1 1} {
    rect metal1 [expr {$s * 4.85}] -20.9 [expr {$s * 5.08}] 19.3
}
rect metal1 -5.08 -20.9 5.08 -20.4

# guard rings to vss rails
foreach s {-1 1} {
    rect mcon [expr {$s * 5.39}] -19.8 [expr {$s * 5.56}] 19.8
    rect metal1 [expr {$s * 5.33}] -59.2 [expr {$s * 5.62}] 19.86
    via1 [expr {$s * 5.475}] -59.2
    stub upper vss [expr {$s * 5.475}] -59.2
}

# sa and sb buses, met2 down to R1 and R2, met3 into the bottom plates
foreach s {-1 1} {
    rect metal2 [expr {$s * 7.0}] 19.5 [expr {$s * 5.9}] [expr {$row_top - 1.3}]
    rect metal3 [expr {$s * 8.2}] -19.5 [expr {$s * 5.9}] 19.5
    via via2 [expr {min($s * 6.9, $s * 6.0)}] -19.0 [expr {max($s * 6.9, $s * 6.0)}] 19.0
}

# ---- Pull-downs MPD1 (sa) and MPD2 (sb) to vlow ----

foreach s {-1 1} name {MPD1 MPD2} {
    set cx [expr {$s * $pulldown_x}]
    device nfet_01v8 $name $cx $pulldown_y {w 5 l 0.15 nf 4}   ;# W 20: about 40 Ohm damps sa/sb

    # drains out to the bus, sources in to vlow
    foreach k {0 1 2 3 4} {
        set x [expr {$cx + ($k - 2) * 0.48}]
        if {$k % 2} {
            set y1 [expr {$pulldown_y + 0.5}]
            set y2 [expr {$pulldown_y + 2.3}]
        } else {
            set y1 [expr {$pulldown_y - 2.3}]
            set y2 [expr {$pulldown_y - 0.5}]
        }
        rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
        rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    rect metal2 [expr {$s * 7.0}] [expr {$pulldown_y + 1.5}] [expr {$s * 0.92}] [expr {$pulldown_y + 2.3}]
}
rect metal2 -2.62 [expr {$pulldown_y - 2.3}] 2.62 [expr {$pulldown_y - 1.5}]
stub lower vlow 0 [expr {$pulldown_y - 1.9}]

# gate frame round both, out as pdg
rect metal1 -3.48 [expr {$pulldown_y + 2.66}] 3.48 [expr {$pulldown_y + 2.89}]
rect metal1 -3.48 [expr {$pulldown_y - 2.89}] 3.48 [expr {$pulldown_y - 2.66}]
foreach s {-1 1} {
    rect metal1 [expr {$s * 3.25}] [expr {$pulldown_y - 2.89}] [expr {$s * 3.48}] [expr {$pulldown_y + 2.89}]
}
rect metal1 1.87 [expr {$pulldown_y - 3.5}] 2.13 [expr {$pulldown_y - 2.66}]
via1 2.0 [expr {$pulldown_y - 3.3}]
stub lower pdg 2.0 [expr {$pulldown_y - 3.3}]

# gsw on met3 over the pull-downs
via1 -0.9 -20.65
rect metal2 -1.04 -21.45 -0.76 -20.65
via via2 -1.04 -21.44 -0.76 -21.16
rect metal3 -1.1 -30.2 -0.7 -21.2
via via2 -1.04 -30.14 -0.76 -29.86
stub lower gsw -0.9 -30.0

# ---- Bias resistors, drivers and their MIMs ----

# off-state bias: 20 k to vm from each switch node, vm divider from bandb
foreach s {-1 1} name {R1 R2} {
    set x [expr {$s * 6.45}]
    lassign [resistor $name $x 19.1] y_top y_bottom
    via1 $x $y_top
    via1 $x $y_bottom
    stub lower vm $x $y_bottom
}
resistor_ends R3 -27.0 19.1 bandb vm
resistor_ends R4 -31.0 19.1 vss vm
stub upper bandb -29.0 [expr {$row_top - 13.5}]
stub lower bandb -29.0 [expr {$row_top - 13.5}]

# gate isolation, 10 k and 20 k
resistor_ends RG -34.0 9.1 gsw_d gsw
resistor_ends RP 27.0 19.1 pdg_d pdg

# vlow divider; RL1 as three straight pieces in series, 55.3 um in all
resistor_ends RL2 31.0 2 vss vlow
set rl1 {RL1a 34.0 18.435 RL1b 37.0 18.435 RL1c 40.0 18.43}
foreach {name x l} $rl1 {
    lassign [resistor $name $x $l] top($name) bottom($name)
}
via1 34.0 $top(RL1a)
stub upper vdd 34.0 $top(RL1a)
rect metal1 33.86 [expr {$bottom(RL1a) - 0.14}] 37.14 [expr {$bottom(RL1a) + 0.14}]
rect metal1 36.86 [expr {$top(RL1b) - 0.14}] 40.14 [expr {$top(RL1b) + 0.14}]
via1 40.0 $bottom(RL1c)
stub lower vlow 40.0 $bottom(RL1c)

# band -> bandb -> gsw_d
transistor nfet_01v8 MN2 -38.0 2 2 vss gsw_d bandb 1   ;# W 4: the switch gate's 1.1 pF in a few ns
transistor pfet_01v8 MP2 -42.0 4 2 vdd gsw_d bandb 1   ;# W 8, as MN2
transistor nfet_01v8 MN1 -46.0 1 1 vss bandb band 1
transistor pfet_01v8 MP1 -49.5 2 1 vdd bandb band 1

# pdg_d = NAND(bandb, en)
transistor nfet_01v8 MN3 44.0 2 1 nx pdg_d bandb 0
transistor nfet_01v8 MN4 47.0 2 1 vss nx en 1
transistor pfet_01v8 MP3 50.5 2 1 vdd pdg_d bandb 1
transistor pfet_01v8 MP4 54.0 2 1 vdd pdg_d en 1

# gate and vlow decoupling MIMs
mim CG 16 -63.0 upper gsw_d   ;# 0.5 pF with RG
mim CP 12 63.0 upper pdg_d    ;# 0.3 pF with RP
mim CL 28 90.0 lower vlow     ;# 1.6 pF holds vlow

# ---- Fast mid-rail pull ----

# Both legs of a side hang beside R1 or R2, their lower ends joined to the
# sa/sb bus on met2, so that only a few um of wire load sa and sb. Legs of
# 1.47 k (W 0.69 / L 1.5) settle sa/sb in 19 ns with Cb.
foreach s {-1 1} side {a b} k {1 2} {
    set x_down [expr {$s * 9.5}]
    set x_up   [expr {$s * 12.6}]
    foreach name [list RD$k RU$k] x [list $x_down $x_up] net [list down$side up$side] {
        lassign [resistor $name $x 1.5 res_high_po_0p69] y_top y_bottom
        via1 $x $y_top
        via1 $x $y_bottom
        stub upper $net $x $y_top
    }

    # bus to the legs' lower ends
    rect metal2 [expr {$s * 8.34}] [expr {$row_top - 1.3}] [expr {$s * 5.9}] [expr {$row_top - 0.8}]
    rect metal2 [expr {$s * 8.06}] [expr {$y_bottom - 0.2}] [expr {$s * 8.34}] [expr {$row_top - 0.8}]
    rect metal2 [expr {$s * 8.06}] [expr {$y_bottom - 0.2}] [expr {$x_up + $s * 0.14}] [expr {$y_bottom + 0.2}]

    # rail switches
    transistor nfet_01v8 MND$k [expr {$s * 16.8}] 4 2 vss down$side pull 1    ;# W 8: Ron a tenth of the leg
    transistor pfet_01v8 MPU$k [expr {$s * 20.8}] 8 2 vdd up$side pullb 1     ;# W 16: Ron near MND's
}

# pullb = NAND(fs, bandb, en), pull = NOT pullb
transistor pfet_01v8 MP8 -74.5 2 1 vdd pull pullb 1
transistor pfet_01v8 MP5 -78.0 2 1 vdd pullb fs 1
transistor pfet_01v8 MP6 -81.5 2 1 vdd pullb bandb 1
transistor pfet_01v8 MP7 -85.0 2 1 vdd pullb en 1
transistor nfet_01v8 MN8 -88.5 2 1 vss pull pullb 1
transistor nfet_01v8 MN5 -91.5 2 1 stack1 pullb fs 0
transistor nfet_01v8 MN6 -94.5 2 1 stack2 stack1 bandb 0
transistor nfet_01v8 MN7 -97.5 2 1 vss stack2 en 1
mim CPB 10 -106.0 upper pullb  ;# 0.22 pF holds pullb at an en edge
mim CPL 10 -121.0 upper pull   ;# 0.22 pF holds pull off sa's swing in the low band
foreach {net x} {pull -72.5 pullb -86.75} {
    stub upper $net $x [expr {$row_top - 13.5}]
    stub lower $net $x [expr {$row_top - 13.5}]
}

# ---- Tracks and ports ----

foreach channel {upper lower} {
    foreach {net y} $tracks($channel) {
        set x1 [expr {[tcl::mathfunc::min {*}$reach($channel,$net)] - 0.4}]
        set x2 [expr {[tcl::mathfunc::max {*}$reach($channel,$net)] + 0.4}]
        rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        set start($channel,$net) $x1
    }
}

proc track_pin {channel net index} {
    global tracks start
    set y [dict get $tracks($channel) $net]
    pin $net metal3 $start($channel,$net) [expr {$y - 0.25}] [expr {$start($channel,$net) + 2.0}] [expr {$y + 0.25}] $index
}

pin la metal5 [expr {-$array_x - $array_half}] -5.0 [expr {-$array_x - $array_half + 5.0}] 5.0 1
pin lb metal5 [expr {$array_x + $array_half - 5.0}] -5.0 [expr {$array_x + $array_half}] 5.0 2
track_pin lower band 3
track_pin lower en   4
track_pin lower fs   5
track_pin upper vdd  6
track_pin upper vss  7

# ---- Output ----

select top cell
gds write bandsw.gds
quit -noprompt
