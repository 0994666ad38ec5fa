# ------------------------------------------------------------------------------
# core.tcl   cross-coupled core layout, Magic batch script
# ------------------------------------------------------------------------------
# Units are um. The tank axis is x = 0, with tp on the left and tn on the right.

box 0 0 0 0
load core
box 0 0 0 0

# ---- Drawing procedures ----

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {kind x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::${kind}_draw
}

# kit device centred on (cx, cy)
# A device with the same parameters as an earlier one reuses its generated cell.
proc device {generator params name cx cy {flip 0}} {
    global celldefs
    box 0 0 0 0
    set generator sky130_fd_pr__$generator
    set params [dict merge [sky130::${generator}_defaults] $params]
    set key "$generator $params"
    if {[info exists celldefs($key)]} {
        getcell $celldefs($key)
        identify $name
    } else {
        magic::gencell sky130::$generator $name {*}$params
        set celldefs($key) [instance list celldef $name]
    }
    select cell $name
    if {$flip} { sideways }
    set half_width  [expr {[magic::i2u [box width]] / 2.0}]
    set half_height [expr {[magic::i2u [box height]] / 2.0}]
    move to [expr {$cx - $half_width}]um [expr {$cy - $half_height}]um
    select clear
}

# tap ring around an inner rectangle
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    set a1 [expr {$x1 - 0.6}]
    set b1 [expr {$y1 - 0.6}]
    set a2 [expr {$x2 + 0.6}]
    set b2 [expr {$y2 + 0.6}]
    foreach layer [list $diffusion li m1] {
        rect $layer $a1 $b1 $a2 $y1
        rect $layer $a1 $y2 $a2 $b2
        rect $layer $a1 $b1 $x1 $b2
        rect $layer $x2 $b1 $a2 $b2
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + 0.1}] [expr {$y1 - 0.385}] [expr {$x2 - 0.1}] [expr {$y1 - 0.215}]
        rect $layer [expr {$x1 + 0.1}] [expr {$y2 + 0.215}] [expr {$x2 - 0.1}] [expr {$y2 + 0.385}]
        rect $layer [expr {$x1 - 0.385}] [expr {$y1 + 0.1}] [expr {$x1 - 0.215}] [expr {$y2 - 0.1}]
        rect $layer [expr {$x2 + 0.215}] [expr {$y1 + 0.1}] [expr {$x2 + 0.385}] [expr {$y2 - 0.1}]
    }
}

# unit half width, gate ring included
proc unit_half {nf} { expr {$nf * 0.24 + 0.615} }

# met1 gate ring
# The generator contacts alternate gates at the top and at the bottom; the ring
# joins both rows so that one via reaches every finger.
proc gate_ring {cx cy nf} {
    set h [unit_half $nf]
    set x1 [expr {$cx - $h}]
    set x2 [expr {$cx + $h}]
    rect m1 $x1 [expr {$cy + 2.66}] $x2 [expr {$cy + 3.06}]
    rect m1 $x1 [expr {$cy - 3.06}] $x2 [expr {$cy - 2.66}]
    rect m1 $x1 [expr {$cy - 3.06}] [expr {$x1 + 0.3}] [expr {$cy + 3.06}]
    rect m1 [expr {$x2 - 0.3}] [expr {$cy - 3.06}] $x2 [expr {$cy + 3.06}]
}

# via1 on sources (even) or drains (odd)
# The 0.23 um strip is widened under the via so that met1 covers its ends.
proc strip_vias {cx nf parity y1 y2} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [expr {$cx + ($k - $nf / 2.0) * 0.48}]
        rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

# multi-finger unit
proc unit {generator name cx cy nf drain_side} {
    global unit_params
    device $generator [dict replace $unit_params nf $nf] $name $cx $cy
    gate_ring $cx $cy $nf
    strip_vias $cx $nf 0 [expr {$cy - 0.45}] [expr {$cy + 0.45}]
    if {$drain_side eq "up"} {
        strip_vias $cx $nf 1 [expr {$cy + 1.45}] [expr {$cy + 2.25}]
    } else {
        strip_vias $cx $nf 1 [expr {$cy - 2.25}] [expr {$cy - 1.45}]
    }
}

# end dummy, every terminal on the middle band
proc dummy {generator name cx cy} {
    global unit_params
    device $generator [dict replace $unit_params nf 2] $name $cx $cy
    set h [unit_half 2]
    rect m1 [expr {$cx - $h}] [expr {$cy - 3.06}] [expr {$cx + $h}] [expr {$cy + 3.06}]
    rect via1 [expr {$cx - 0.4}] [expr {$cy - 0.45}] [expr {$cx + 0.4}] [expr {$cy + 0.45}]
}

# unit centres, ABBA with end dummies
proc row_centres {nf} {
    set b [expr {[unit_half $nf] + 0.15}]
    set a [expr {$b + 2 * [unit_half $nf] + 0.3}]
    set d [expr {$a + [unit_half $nf] + 0.3 + [unit_half 2]}]
    list $a $b $d
}

# port label on metal
proc port_label {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# ---- Placement ----

set finger_width  5.0    ;# W/nf of every pair device
set nmos_nf       16     ;# 4 units of 80 um make MN1 and MN2, W 160 each
set pmos_nf       16     ;# 4 units of 80 um make MP1 and MP2, W 160 each
set nmos_y        0.0
set pmos_y        10.0
set mim_bottom    17.5
set mim_side      28.0   ;# 1.59 pF each, the kit's largest single MIM is 30 um
set resistor_x    35.5

set unit_params [dict create w $finger_width l 0.15 nf 1 guard 0]

# one pair as A B B A units between two end dummies; returns the centres a, b, d
proc quad {generator a b dummy_name y nf} {
    lassign [row_centres $nf] a_x b_x d_x
    unit $generator ${a}a [expr {-$a_x}] $y $nf down
    unit $generator ${b}a [expr {-$b_x}] $y $nf up
    unit $generator ${b}b $b_x           $y $nf up
    unit $generator ${a}b $a_x           $y $nf down
    dummy $generator ${dummy_name}1 [expr {-$d_x}] $y
    dummy $generator ${dummy_name}2 $d_x           $y
    return [list $a_x $b_x $d_x]
}

# ---- NMOS pair ----
# A units are MN1 (drain tp, gate tn), B units MN2 (drain tn, gate tp).

set y $nmos_y
lassign [quad nfet_01v8 MN1 MN2 MND $y $nmos_nf] a_x b_x d_x
set nmos_edge [expr {$a_x + [unit_half $nmos_nf]}]

# substrate ring
set ring_x [expr {$d_x + [unit_half 2] + 0.4}]
tap_ring psd psc [expr {-$ring_x}] [expr {$y - 3.46}] $ring_x [expr {$y + 3.46}]
set nmos_ring_x [expr {$ring_x + 0.6}]

# bands: tn over the top, vss in the middle, tp below
rect m2 [expr {-$nmos_edge}] [expr {$y + 1.2}] $nmos_edge [expr {$y + 3.06}]
rect m2 [expr {-$nmos_ring_x}] [expr {$y - 0.7}] $nmos_ring_x [expr {$y + 0.7}]
rect m2 [expr {-$nmos_edge}] [expr {$y - 3.06}] $nmos_edge [expr {$y - 1.2}]
foreach x [list [expr {-$ring_x - 0.43}] [expr {$ring_x + 0.17}]] {
    rect via1 $x [expr {$y - 0.45}] [expr {$x + 0.26}] [expr {$y + 0.45}]
}

# gates: A to the tn band above, B to the tp band below
foreach cx [list [expr {-$a_x}] $a_x] {
    foreach dx {-2.0 0.0 2.0} {
        set x [expr {$cx + $dx}]
        rect via1 [expr {$x - 0.13}] [expr {$y + 2.73}] [expr {$x + 0.13}] [expr {$y + 2.99}]
    }
}
foreach cx [list [expr {-$b_x}] $b_x] {
    foreach dx {-2.0 0.0 2.0} {
        set x [expr {$cx + $dx}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 2.99}] [expr {$x + 0.13}] [expr {$y - 2.73}]
    }
}

# ---- PMOS pair ----
# A units are MP1 (drain tp, gate gp1), B units MP2 (drain tn, gate gp2).

set y $pmos_y
lassign [quad pfet_01v8 MP1 MP2 MPD $y $pmos_nf] a_x b_x d_x
set pmos_edge [expr {$a_x + [unit_half $pmos_nf]}]

# n-well and its tap ring
set ring_x [expr {$d_x + [unit_half 2] + 0.4}]
set pmos_ring_x [expr {$ring_x + 0.6}]
rect nwell [expr {-$pmos_ring_x - 0.2}] [expr {$y - 4.26}] [expr {$pmos_ring_x + 0.2}] [expr {$y + 4.26}]
tap_ring nsd nsc [expr {-$ring_x}] [expr {$y - 3.46}] $ring_x [expr {$y + 3.46}]

# bands: tn above, top in the middle, tp below
rect m2 [expr {-$pmos_edge}] [expr {$y + 1.2}] $pmos_edge [expr {$y + 2.4}]
rect m2 [expr {-$pmos_ring_x}] [expr {$y - 0.7}] $pmos_ring_x [expr {$y + 0.7}]
rect m2 [expr {-$pmos_edge}] [expr {$y - 2.4}] $pmos_edge [expr {$y - 1.2}]
foreach x [list [expr {-$ring_x - 0.43}] [expr {$ring_x + 0.17}]] {
    rect via1 $x [expr {$y - 0.45}] [expr {$x + 0.26}] [expr {$y + 0.45}]
}

# gate buses above the ring: gp1 on met2, gp2 on met3
set gp1_y [expr {$y + 4.4}]
set gp2_y [expr {$y + 5.2}]
set gp_end 29.0
foreach cx [list [expr {-$a_x}] $a_x] {
    foreach dx {-1.2 1.2} {
        set x [expr {$cx + $dx}]
        rect via1 [expr {$x - 0.13}] [expr {$y + 2.73}] [expr {$x + 0.13}] [expr {$y + 2.99}]
        rect m2 [expr {$x - 0.16}] [expr {$y + 2.68}] [expr {$x + 0.16}] [expr {$gp1_y + 0.5}]
    }
}
rect m2 [expr {-$a_x - 1.5}] $gp1_y $gp_end [expr {$gp1_y + 0.5}]
foreach cx [list [expr {-$b_x}] $b_x] {
    set x [expr {$cx < 0 ? $cx - 1.2 : $cx + 1.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y + 2.73}] [expr {$x + 0.13}] [expr {$y + 2.99}]
    rect m2 [expr {$x - 0.3}] [expr {$y + 2.73}] [expr {$x + 0.3}] [expr {$y + 3.5}]
    via via2 [expr {$x - 0.2}] [expr {$y + 3.1}] [expr {$x + 0.2}] [expr {$y + 3.45}]
    rect m3 [expr {$x - 0.25}] [expr {$y + 3.05}] [expr {$x + 0.25}] [expr {$gp2_y + 0.5}]
}
rect m3 [expr {-$gp_end}] $gp2_y [expr {$b_x + 1.45}] [expr {$gp2_y + 0.5}]

# ---- Coupling capacitors and bias resistors ----
# CC2 (tp to gp2) on the left, CC1 (tn to gp1) on the right, mirror images; each
# bottom plate (met3) faces outward to its resistor and gate bus.

set mim_params [dict create w $mim_side l $mim_side]
set mim_half   14.93   ;# bottom plate, generated
set mim_x      [expr {3.5 + $mim_half}]
set mim_y      [expr {$mim_bottom + 14.2}]
device cap_mim_m3_1 $mim_params CC2 [expr {-$mim_x}] $mim_y 1
device cap_mim_m3_1 $mim_params CC1 $mim_x $mim_y

# gate buses up to the bottom plates
via via2 [expr {$gp_end - 0.9}] [expr {$gp1_y + 0.05}] [expr {$gp_end - 0.1}] [expr {$gp1_y + 0.45}]
rect m3 [expr {$gp_end - 1.0}] $gp1_y $gp_end [expr {$mim_bottom + 0.5}]
rect m3 [expr {-$gp_end}] $gp2_y [expr {-$gp_end + 1.0}] [expr {$mim_bottom + 0.5}]

# bias resistors, straight 25 um strips
set res_params [dict create l 25 guard 0]
set res_top    [expr {$mim_y + 14.55}]   ;# ends of the contact heads
set res_bottom [expr {$mim_y - 14.55}]
device res_high_po_0p35 $res_params RB2 [expr {-$resistor_x}] $mim_y
device res_high_po_0p35 $res_params RB1 $resistor_x $mim_y

foreach side {-1 1} {
    set x [expr {$side * $resistor_x}]
    set edge [expr {$side * ($mim_x + $mim_half)}]

    # gate end to the bottom plate
    rect m1 [expr {$x - 0.5}] [expr {$res_top - 2.0}] [expr {$x + 0.5}] $res_top
    via via1 [expr {$x - 0.15}] [expr {$res_top - 1.8}] [expr {$x + 0.15}] [expr {$res_top - 0.3}]
    rect m2 [expr {min($x, $edge)}] [expr {$res_top - 1.85}] [expr {max($x, $edge)}] [expr {$res_top - 0.25}]
    set v [expr {$edge + $side * 0.8}]
    via via2 [expr {$v - 0.2}] [expr {$res_top - 1.7}] [expr {$v + 0.2}] [expr {$res_top - 0.4}]
    rect m3 [expr {min($v, $edge) - 0.4}] [expr {$res_top - 1.75}] [expr {max($v, $edge) + 0.4}] [expr {$res_top - 0.35}]

    # ground end down to the substrate ring
    rect m1 [expr {$x - 0.5}] $res_bottom [expr {$x + 0.5}] [expr {$res_bottom + 2.0}]
    rect m1 [expr {$x - 0.3}] [expr {$nmos_y - 0.5}] [expr {$x + 0.3}] [expr {$res_bottom + 1.0}]
    rect m1 [expr {min($x, $side * $nmos_ring_x) - 0.3}] [expr {$nmos_y - 0.5}] [expr {max($x, $side * $nmos_ring_x) + 0.3}] [expr {$nmos_y + 0.5}]
}

# ---- Tank straps ----
# tp and tn rise on met4 between the capacitors, mirror images about x = 0,
# and meet the tank bus on met5 at the top edge.

set strap_in   1.6
set strap_out  3.2
set top_edge   [expr {$mim_bottom + 28.4 + 3.0}]
set tp_bands   [list [expr {$nmos_y - 3.06}] [expr {$nmos_y - 1.2}] [expr {$pmos_y - 2.4}] [expr {$pmos_y - 1.2}]]
set tn_bands   [list [expr {$nmos_y + 1.2}] [expr {$nmos_y + 3.06}] [expr {$pmos_y + 1.2}] [expr {$pmos_y + 2.4}]]

foreach side {-1 1} bands [list $tp_bands $tn_bands] {
    set x1 [expr {$side < 0 ? -$strap_out : $strap_in}]
    set x2 [expr {$side < 0 ? -$strap_in : $strap_out}]
    rect m4 $x1 [expr {$nmos_y - 3.06}] $x2 $top_edge

    # band contacts
    foreach {b1 b2} $bands {
        rect m3 $x1 $b1 $x2 $b2
        via via2 [expr {$x1 + 0.1}] [expr {$b1 + 0.2}] [expr {$x1 + 0.6}] [expr {$b2 - 0.2}]
        via via3 [expr {$x2 - 0.6}] [expr {$b1 + 0.2}] [expr {$x2 - 0.1}] [expr {$b2 - 0.2}]
    }

    # top plate
    set plate [expr {$side * ($mim_x - 14.0)}]
    rect m4 [expr {min($x1, $plate)}] [expr {$mim_y - 13.0}] [expr {max($x2, $plate)}] [expr {$mim_y + 13.0}]

    # tank bus pad
    via via4 [expr {$x1 + 0.1}] [expr {$top_edge - 1.5}] [expr {$x2 - 0.1}] [expr {$top_edge - 0.1}]
    rect m5 [expr {$x1 - 0.2}] [expr {$top_edge - 2.4}] [expr {$x2 + 0.2}] $top_edge
}

# ---- Ports ----

port_label tp  m5 [expr {-$strap_out}] [expr {$top_edge - 1.6}] [expr {-$strap_in}] $top_edge 1
port_label tn  m5 $strap_in [expr {$top_edge - 1.6}] $strap_out $top_edge 2
port_label top m1 [expr {-$pmos_ring_x}] [expr {$pmos_y - 0.5}] [expr {-$pmos_ring_x + 0.6}] [expr {$pmos_y + 0.5}] 3
port_label vss m1 [expr {-$nmos_ring_x}] [expr {$nmos_y - 0.5}] [expr {-$nmos_ring_x + 0.6}] [expr {$nmos_y + 0.5}] 4

# ---- Output ----

select top cell
gds write core.gds
quit -noprompt
