# ------------------------------------------------------------------------------
# capbank.tcl   switched-MIM capacitor array with drivers, Magic
# ------------------------------------------------------------------------------

# ---- Sizes ----

set unit_pitch    42.0     ;# unit slot width
set row_pitch     40.5     ;# channel, resistor row and MIM row
set mim_center    32.1     ;# MIM row centre above the row base
set res_base      11.5     ;# resistor row above the row base
set link_y        12.5     ;# switch nodes meet their resistors here
set mim_inset     1.7      ;# MIM edge from the slot edge: capm 1.34 um clear of the spine

# unit kinds: MIM side, switch finger width (8 fingers)
set unit_mim(lsb)  13.1    ;# 0.35 pF: LSB step 0.143 pF as extracted
set unit_fet(lsb)  11.75   ;# 94 um: Ron about 10 Ohm
set unit_mim(trim) 12.0    ;# 0.84 of the LSB MIM
set unit_fet(trim) 10.0    ;# 80 um, same ratio
set bias_segment   12.61   ;# 16 folds: 199.6 um of res_high_po 0.35

# final driver stage fingers: one for every two units, at least one
set stages {
    b3 4
    b2 2
    b1 1
    b0 1
    t2 2
    t1 1
    t0 1
}

# common-centroid placement, top row first; b0 and t0 share the centre, d is a dummy
set placement {
    {t2 b3 b2 b3 t1 t2}
    {b3 b2 b0 d  b3 b1}
    {b1 b3 d  t0 b2 b3}
    {t2 t1 b3 b2 b3 t2}
}

# MSB units on the second gate line g2_b3, by placement row from the top and column: one in
# each quadrant and each row, centred on the array like the other four
set msb_group_b {{0 1} {1 4} {2 1} {3 4}}

# channel lines below every row, bottom up
set lines {vb_t0 vb_t1 vb_t2 vb_b0 vb_b1 vb_b2 vb_b3 g_t0 g_t1 g_t2 g_b0 g_b1 g_b2 g_b3 g2_b3 vss}

# ---- Drawing procedures ----

proc gate_net {plan_row plan_column bit} {
    global msb_group_b
    if {$bit eq "b3" && [list $plan_row $plan_column] in $msb_group_b} {
        return g2_b3
    }
    return g_$bit
}

proc um {value} {
    return "[format %.3f $value]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# contact centred on x y, with the metal that its rules ask for around it
array set via_size  {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
array set via_metal {
    mcon {m1 0.09 0.09}
    via1 {m1 0.0 0.03 m2 0.0 0.03}
    via2 {m2 0.0 0.05 m3 0.03 0.03}
    via3 {m3 0.06 0.06 m4 0.06 0.06}
    via4 {m5 0.21 0.21}
}
proc via {type x y} {
    global via_size via_metal
    set half [expr {$via_size($type) / 2.0}]
    foreach {layer margin_x margin_y} $via_metal($type) {
        rect $layer [expr {$x - $half - $margin_x}] [expr {$y - $half - $margin_y}] \
            [expr {$x + $half + $margin_x}] [expr {$y + $half + $margin_y}]
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# kit device from its generator, turned by a Magic command, lower left of its bounding box at x y
proc device {kind name x y turn args} {
    set parameters [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$parameters
    select cell $name
    if {$turn ne ""} {
        $turn
    }
    move to [um $x] [um $y]
    select clear
}

# ---- Transistor wiring ----

# generator geometry from the bounding box: strips of diffusion contact, gate pads
proc fet_strip_x {x nf i} {
    set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
    return [expr {$x + 0.835 + $pitch * $i}]
}

proc fet_width {nf} {
    return [expr {$nf == 1 ? 2.11 : 1.67 + 0.48 * $nf}]
}

# gate pads joined on the left, guard ring tied on the right
proc fet_frame {x y w nf kind} {
    set first  [expr {$kind eq "pfet" ? 1.095 : 1.05}]
    set gap    [expr {$kind eq "pfet" ? 0.205 : 0.16}]
    set width  [fet_width $nf]
    set height [expr {2 * $first + $w}]
    set top    [expr {$y + $first + $w + $gap}]
    set reach  [expr {$nf == 1 ? 1.2 : 0.93 + 0.48 * ($nf - 1) + 0.29}]
    rect m1 [expr {$x + 0.2}] [expr {$y + 0.66}] [expr {$x + 0.48}] [expr {$top + 0.23}]
    rect m1 [expr {$x + 0.2}] [expr {$y + 0.66}] [expr {$x + $reach}] [expr {$y + 0.89}]
    rect m1 [expr {$x + 0.2}] $top [expr {$x + $reach}] [expr {$top + 0.23}]
    set ring [expr {$x + $width - 0.265}]
    rect m1 [expr {$ring - 0.145}] [expr {$y + 0.3}] [expr {$ring + 0.145}] [expr {$y + $height - 0.3}]
    for {set ty [expr {$y + 1.0}]} {$ty < $y + $height - 1.0} {set ty [expr {$ty + 1.0}]} {
        rect mcon [expr {$ring - 0.085}] $ty [expr {$ring + 0.085}] [expr {$ty + 0.17}]
    }
    return [list [expr {$x + 0.34}] [expr {$top - 0.15}] $ring [expr {$y + $height - 0.5}] \
        [expr {$y + $first + $w - 0.2}]]
}

# ---- Array unit: MIM to tp, switch, MIM to tn, two bias resistors ----

proc unit {name column row kind bit gate} {
    global unit_pitch row_pitch mim_center mim_inset res_base link_y unit_mim unit_fet bias_segment lines
    set xu   [expr {$column * $unit_pitch}]
    set yr   [expr {$row * $row_pitch}]
    set yc   [expr {$yr + $mim_center}]
    set side $unit_mim($kind)
    set w    $unit_fet($kind)
    set mim_w [expr {$side + 1.86}]
    set mim_h [expr {$side + 0.4}]
    set mim_y [expr {$yc - $mim_h / 2}]
    set fet_x [expr {$xu + $unit_pitch / 2 - 2.755}]
    set fet_y [expr {$yc - (2.1 + $w) / 2}]
    set right [expr {$xu + $unit_pitch}]

    # MIMs, top plates facing the switch
    device cap_mim_m3_1 ${name}_cp [expr {$xu + $mim_inset}] $mim_y sideways w $side l $side
    device cap_mim_m3_1 ${name}_cn [expr {$right - $mim_inset - $mim_w}] $mim_y {} w $side l $side
    device nfet_01v8 ${name}_m $fet_x $fet_y {} w $w nf 8 l 0.15

    # top plates down to the switch nodes
    foreach {plate island spine} [list \
            [expr {$xu + $mim_inset + $side + 1.465}] [expr {$xu + 17.9}] [expr {$xu + 18.3}] \
            [expr {$right - $mim_inset - $side - 1.465}] [expr {$right - 17.9}] [expr {$right - 18.3}]] {
        rect m4 [expr {$plate + ($plate < $island ? -1.0 : 1.0)}] [expr {$yc - 0.8}] \
            [expr {$spine + ($plate < $island ? 0.4 : -0.4)}] [expr {$yc + 0.8}]
        rect m3 [expr {$spine - 0.4}] [expr {$yc - 1.0}] [expr {$spine + 0.4}] [expr {$yc + 1.0}]
        via via3 $spine [expr {$yc + 0.45}]
        via via2 $spine [expr {$yc - 0.45}]
        rect m2 [expr {$spine - 0.4}] [expr {$yr + $link_y - 0.25}] [expr {$spine + 0.4}] \
            [expr {$fet_y + 1.05 + $w}]
    }

    # switch combs: even strips to a, odd strips to b
    for {set k 0} {$k < 6} {incr k} {
        set by [expr {$fet_y + 1.05 + $w * ($k + 0.5) / 6.0}]
        if {$k % 2 == 0} {
            rect m2 [expr {$xu + 17.9}] [expr {$by - 0.25}] [expr {[fet_strip_x $fet_x 8 8] + 0.18}] \
                [expr {$by + 0.25}]
            foreach i {0 2 4 6 8} { via via1 [fet_strip_x $fet_x 8 $i] $by }
        } else {
            rect m2 [expr {[fet_strip_x $fet_x 8 1] - 0.18}] [expr {$by - 0.25}] [expr {$right - 17.9}] \
                [expr {$by + 0.25}]
            foreach i {1 3 5 7} { via via1 [fet_strip_x $fet_x 8 $i] $by }
        }
    }
    lassign [fet_frame $fet_x $fet_y $w 8 nfet] gate_x - body_x
    set line_y [expr {$yr + 0.6}]
    set vss_line [expr {$line_y + 0.7 * [lsearch $lines vss]}]
    rect m1 [expr {$body_x - 0.145}] [expr {$vss_line - 0.2}] [expr {$body_x + 0.145}] [expr {$fet_y + 1.0}]
    via via1 $body_x $vss_line

    if {$bit eq "d"} {
        # dummy: plates, switch nodes and gate tied to vss
        rect m3 [expr {$xu + $mim_inset + $side + 1.7}] [expr {$yc - 1.0}] [expr {$xu + 18.1}] [expr {$yc + 1.0}]
        rect m3 [expr {$right - 18.1}] [expr {$yc - 1.0}] [expr {$right - $mim_inset - $side - 1.7}] [expr {$yc + 1.0}]
        rect m2 [expr {$xu + 17.9}] [expr {$yr + $link_y - 0.25}] [expr {$right - 17.9}] \
            [expr {$yr + $link_y + 0.25}]
        rect m1 [expr {$gate_x - 0.14}] [expr {$yr + $link_y - 0.2}] [expr {$gate_x + 0.14}] \
            [expr {$fet_y + 0.9}]
        via via1 $gate_x [expr {$yr + $link_y}]
        via via1 $body_x [expr {$yr + $link_y}]
        return
    }

    # bias resistors, pads at the bottom: vb outside, switch node inside
    set res_y [expr {$yr + $res_base}]
    device res_high_po_0p35 ${name}_ra [expr {$xu + 2.0}] $res_y {} l $bias_segment nx 16 snake 1 guard 0
    device res_high_po_0p35 ${name}_rb [expr {$right - 14.8}] $res_y {} l $bias_segment nx 16 snake 1 guard 0
    set link [expr {$yr + $link_y}]
    foreach {pad spine} [list [expr {$xu + 14.625}] [expr {$xu + 18.3}] \
                              [expr {$right - 14.625}] [expr {$right - 18.3}]] {
        via mcon $pad $link
        via via1 $pad $link
        rect m2 $pad [expr {$link - 0.25}] $spine [expr {$link + 0.25}]
    }

    # gate and bias stubs into the channel
    set gate_line [expr {$line_y + 0.7 * [lsearch $lines $gate]}]
    set bias_line [expr {$line_y + 0.7 * [lsearch $lines vb_$bit]}]
    rect m1 [expr {$gate_x - 0.14}] [expr {$gate_line - 0.2}] [expr {$gate_x + 0.14}] [expr {$fet_y + 0.9}]
    via via1 $gate_x $gate_line
    foreach pad [list [expr {$xu + 2.175}] [expr {$right - 2.175}]] {
        via mcon $pad $link
        rect m1 [expr {$pad - 0.17}] [expr {$bias_line - 0.2}] [expr {$pad + 0.17}] [expr {$link + 0.2}]
        via via1 $pad $bias_line
    }

    # bottom plates up to the tank lines on metal5
    foreach strip [list [expr {$xu + 1.9}] [expr {$right - 1.9}]] {
        rect m4 [expr {$strip - 0.6}] [expr {$mim_y + 0.06}] [expr {$strip + 0.6}] [expr {$mim_y + $mim_h - 0.06}]
        foreach dy {-3.5 0 3.5} {
            via via4 $strip [expr {$yc + $dy}]
        }
    }
}

# ---- Driver of one bit: two inverters and the bias selector ----

# tracks above the devices, bottom up; drv is the final stage's output, gate the switch gates
set tracks {vss vdd vmid vlow pin bkb drv gate bias}

proc track_y {base net} {
    global tracks
    return [expr {$base + 7.2 + 0.75 * [lsearch $tracks $net]}]
}

# a terminal rises on metal2 to its track
proc rise {base x y net} {
    set ty [track_y $base $net]
    via via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$ty + 0.2}]
    via via2 $x $ty
}

# device row: kind, name, finger width, fingers, gate, even strips, odd strips, body;
# inverter 2/1 um, final stage 4/2 um a finger, bias selector 2 um to vlow and 4 um a finger
# to vmid (low threshold: its source sits at mid-rail)
proc driver {bit stage base} {
    set x -58.0
    set rows [list \
        pfet MP1 2 1 pin vdd bkb vdd \
        pfet MP2 4 $stage bkb vdd drv vdd \
        nfet MN1 1 1 pin vss bkb vss \
        nfet MN2 2 $stage bkb vss drv vss \
        nfet MNP 2 1 drv vlow bias vss \
        nfet_lvt MNM 4 $stage bkb vmid bias vss]
    foreach {kind name w nf gate even odd body} $rows {
        set model [string map {_lvt _01v8_lvt} $kind]
        if {$model eq $kind} {
            set model ${kind}_01v8
        }
        device $model ${name}$bit $x $base {} w $w nf $nf l 0.15
        lassign [fet_frame $x $base $w $nf [string map {_lvt ""} $kind]] gate_x gate_y body_x body_y strip_y
        rise $base $gate_x $gate_y $gate
        rise $base $body_x $body_y $body
        for {set i 0} {$i <= $nf} {incr i} {
            rise $base [fet_strip_x $x $nf $i] $strip_y [expr {$i % 2 == 0 ? $even : $odd}]
        }
        set x [expr {$x + [fet_width $nf] + 1.5}]
    }
}

# ---- Layout ----

box values 0 0 0 0
snap internal
load capbank -silent

# units and dummy ring
set columns 8
set row_count 6
for {set row 0} {$row < $row_count} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set bit d
        set kind lsb
        set gate ""
        if {$row > 0 && $row < $row_count - 1 && $column > 0 && $column < $columns - 1} {
            set plan_row [expr {$row_count - 2 - $row}]
            set bit [lindex $placement $plan_row [expr {$column - 1}]]
            set gate [gate_net $plan_row [expr {$column - 1}] $bit]
            if {[string index $bit 0] eq "t"} {
                set kind trim
            }
        }
        unit u${row}_$column $column $row $kind $bit $gate
    }
}

# channel lines, each as far as its last unit in the row; vss runs in every row
set array_right [expr {$columns * $unit_pitch}]
set array_top   [expr {$row_count * $row_pitch}]
for {set i 0} {$i < [llength $lines]} {incr i} {
    set net [lindex $lines $i]
    set spine_x [expr {-2.0 - 0.8 * $i}]
    set spine_top [expr {3 * $row_pitch + 28.0}]   ;# past the last driver's tracks
    for {set row 0} {$row < $row_count} {incr row} {
        set y [expr {$row * $row_pitch + 0.6 + 0.7 * $i}]
        set end -1
        if {$net eq "vss"} {
            set end $columns
        } elseif {$row > 0 && $row < $row_count - 1} {
            set plan_row [expr {$row_count - 2 - $row}]
            set plan_column 0
            foreach bit [lindex $placement $plan_row] {
                if {$bit ne "d" && $net in [list vb_$bit [gate_net $plan_row $plan_column $bit]]} {
                    set end [expr {$plan_column + 2}]
                }
                incr plan_column
            }
        }
        if {$end > 0} {
            rect m2 [expr {$spine_x - 0.2}] [expr {$y - 0.17}] [expr {$end * $unit_pitch - 2.0}] [expr {$y + 0.17}]
            via via1 $spine_x $y
            set spine_top [expr {max($spine_top, $y + 0.2)}]
        }
    }
    rect m1 [expr {$spine_x - 0.17}] 0.4 [expr {$spine_x + 0.17}] $spine_top
}

# tank lines on metal5 at the column boundaries, tp and tn in turn so that no tp line
# runs beside a tn line; tp collected above the array, tn below
for {set boundary 1} {$boundary < $columns} {incr boundary} {
    set x [expr {$boundary * $unit_pitch}]
    set x1 [expr {$boundary > 1 ? $x - 2.8 : $x + 1.0}]
    set x2 [expr {$boundary < $columns - 1 ? $x + 2.8 : $x - 1.0}]
    if {$boundary % 2 == 1} {
        rect m5 $x1 [expr {$row_pitch + 20.0}] $x2 [expr {$array_top + 7.0}]
    } else {
        rect m5 $x1 -7.0 $x2 [expr {($row_count - 1) * $row_pitch}]
    }
}

# cfix: two floating MIMs, antiparallel between tp and tn
set cfix_side 6.92    ;# 0.10 pF each: 0.20 pF differential
set cfix_x [expr {$array_right + 4.0}]
set cfix_w [expr {$cfix_side + 1.86}]
set cfix_h [expr {$cfix_side + 0.4}]
foreach {name y plate_net} [list Cfix1 [expr {$array_top - 20.0}] tp Cfix2 2.0 tn] {
    device cap_mim_m3_1 $name $cfix_x $y {} w $cfix_side l $cfix_side
    set yc [expr {$y + $cfix_h / 2}]
    rect m4 [expr {$cfix_x - 2.2}] [expr {$yc - 4.0}] [expr {$cfix_x + 1.0}] [expr {$yc + 4.0}]
    foreach dy {-2.5 0 2.5} {
        via via4 [expr {$cfix_x - 1.1}] [expr {$yc + $dy}]
    }
    set strip [expr {$cfix_x + $cfix_side + 1.6}]
    set column [expr {$plate_net eq "tp" ? $strip + 1.7 : $strip + 8.0}]
    rect m4 [expr {$strip - 0.24}] [expr {$y + 0.06}] [expr {$column + 0.6}] [expr {$y + $cfix_h - 0.06}]
    foreach dy {-4.0 0 4.0} {
        via via4 $column [expr {$yc + $dy}]
    }
}
set drop_x [expr {$cfix_x - 1.1}]
rect m5 [expr {$drop_x - 1.0}] [expr {$array_top - 20.0}] [expr {$drop_x + 1.0}] [expr {$array_top + 7.0}]
rect m5 [expr {$drop_x - 1.0}] -7.0 [expr {$drop_x + 1.0}] [expr {2.0 + $cfix_h}]
set strip [expr {$cfix_x + $cfix_side + 1.6}]
rect m5 [expr {$strip + 0.8}] -7.0 [expr {$strip + 2.6}] [expr {$array_top - 20.0 + $cfix_h}]
rect m5 [expr {$strip + 7.1}] 2.0 [expr {$strip + 8.9}] [expr {$array_top + 7.0}]
rect m5 0 [expr {$array_top + 1.0}] [expr {$strip + 8.9}] [expr {$array_top + 7.0}]
rect m5 0 -7.0 [expr {$strip + 8.9}] -1.0

# drivers, two to an array row so that their tracks miss the channels; past the
# drivers, vss, gate and bias drop to metal2 under the Cd column to reach the spines
set track_end  -33.0
set turn_x     -30.5
set rg_x       -32.0
set rg_fold    11.56   ;# 20 kOhm gate isolation: two folds lose 4.03 um, L 19.09 as extracted
set cd_x       -28.8
set cd_side    16.0    ;# 0.52 pF on each driver output
set cd_w       [expr {$cd_side + 1.86}]
set cd_h       [expr {$cd_side + 0.4}]
set cd_via_x   [expr {$cd_x + $cd_w - 1.08}]
set k 0
foreach {bit stage} $stages {
    set base [expr {($k / 2) * $row_pitch + ($k % 2 == 0 ? 13.0 : 26.0)}]
    driver $bit $stage $base
    foreach net $tracks {
        set y [track_y $base $net]
        set end [expr {$net in {vss drv gate bias} ? $turn_x : $track_end}]
        rect m3 -64.0 [expr {$y - 0.2}] [expr {$end + 0.2}] [expr {$y + 0.2}]
    }
    foreach {net line} [list vss vss gate g_$bit bias vb_$bit] {
        set y [track_y $base $net]
        set spine [expr {-2.0 - 0.8 * [lsearch $lines $line]}]
        set far [expr {$net eq "vss" ? $cd_via_x : $spine}]
        via via2 $turn_x $y
        rect m2 [expr {$turn_x - 0.2}] [expr {$y - 0.2}] [expr {$far + 0.2}] [expr {$y + 0.2}]
        via via1 $spine $y
    }
    via via2 -61.8 [track_y $base vdd]
    via via2 -63.0 [track_y $base vmid]
    via via2 -60.6 [track_y $base vlow]
    box values [um -64.0] [um [expr {[track_y $base pin] - 0.2}]] [um -63.6] [um [expr {[track_y $base pin] + 0.2}]]
    label $bit c m3
    port make

    # Rg: folded in two, both ends just under the tracks. Magic writes an rpm piece
    # about 0.8 um past the end where the contacts land, so the first of a pair hangs
    # down and the second stands up to keep the 0.84 um rpm spacing.
    if {$k % 2 == 0} {
        device res_high_po_0p35 Rg$bit [expr {$rg_x - 0.59}] [expr {$base + 7.58 - $rg_fold}] upsidedown \
            l $rg_fold nx 2 snake 1 guard 0
    } else {
        device res_high_po_0p35 Rg$bit [expr {$rg_x - 0.59}] [expr {$base + 5.42}] {} \
            l $rg_fold nx 2 snake 1 guard 0
    }
    foreach {dx net} {-0.415 drv 0.415 gate} {
        via mcon [expr {$rg_x + $dx}] [expr {$base + 6.5}]
        rise $base [expr {$rg_x + $dx}] [expr {$base + 6.5}] $net
    }

    # Cd: top plate strapped on metal4 to drv, bottom plate onto the vss line below it
    set cd_y [expr {$base + ($k % 2 == 0 ? 9.0 : 14.0) - $cd_h / 2}]
    device cap_mim_m3_1 Cd$bit $cd_x $cd_y {} w $cd_side l $cd_side
    set y [track_y $base drv]
    via via3 $turn_x $y
    rect m4 [expr {$turn_x - 0.22}] [expr {$y - 0.3}] [expr {$cd_x + 2.0}] [expr {$y + 0.3}]
    via via2 $cd_via_x [track_y $base vss]
    incr k
}

# Rdb3: folded under the b3 driver, from the g_b3 spine to the g2_b3 spine, both pads at
# its foot; the two spines run down past the array to meet it
set rd_x      -40.0
set rd_y      -5.6
set rd_legs   12
set rd_fold   8.23     ;# 100 kOhm, L 96.03 as extracted: group B about 70 ns behind group A
device res_high_po_0p35 Rdb3 $rd_x $rd_y {} l $rd_fold nx $rd_legs snake 1 guard 0
set pad_y [expr {$rd_y + 1.0}]
set low_y [expr {$rd_y - 0.3}]
foreach {pad y line} [list [expr {$rd_x + 0.175}] $low_y g_b3 \
                           [expr {$rd_x + 0.175 + 0.83 * ($rd_legs - 1)}] $pad_y g2_b3] {
    set spine [expr {-2.0 - 0.8 * [lsearch $lines $line]}]
    via mcon $pad $pad_y
    rect m1 [expr {$pad - 0.17}] [expr {$y - 0.2}] [expr {$pad + 0.17}] [expr {$pad_y + 0.2}]
    via via1 $pad $y
    rect m2 $pad [expr {$y - 0.15}] $spine [expr {$y + 0.15}]
    rect m1 [expr {$spine - 0.17}] [expr {$y - 0.2}] [expr {$spine + 0.17}] 0.6
    via via1 $spine $y
}

# supply, mid-rail and vlow verticals beside the drivers
set top_base [expr {3 * $row_pitch + 13.0}]
rect m2 -62.0 [expr {[track_y 13.0 vdd] - 0.2}] -61.6 150.0
rect m2 -63.2 9.0 -62.8 [expr {[track_y $top_base vmid] + 0.2}]
rect m2 -60.8 18.9 -60.4 [expr {[track_y $top_base vlow] + 0.2}]

# vss link under the drivers, from the mid-rail parts to the spine
set vss_spine [expr {-2.0 - 0.8 * [lsearch $lines vss]}]
rect m3 -98.0 4.8 [expr {$vss_spine + 0.2}] 5.2
rect m2 [expr {$vss_spine - 0.2}] 4.8 [expr {$vss_spine + 0.2}] 5.2
via via1 $vss_spine 5.0
via via2 $vss_spine 5.0

# mid-rail divider, bottom up: Rl to vss, Rm2 to vmid, Rm1 to vdd, 2.85 um wide with their
# metal1 heads, each 0.06 to 2.1 um in from its end of the device
set rm_x  -66.5
set rm_w  2.85
set rl_y  13.0
set rm2_y 21.5
set rm1_y 51.0
set rl_l  1.41     ;# 0.3 kOhm: vlow at vdd/20
set rm2_l 22.96    ;# 2.7 kOhm: vmid at vdd/2
set rm1_l 25.65    ;# 3 kOhm, 0.3 mA
device res_high_po_2p85 Rl  $rm_x $rl_y  {} l $rl_l  guard 0
device res_high_po_2p85 Rm2 $rm_x $rm2_y {} l $rm2_l guard 0
device res_high_po_2p85 Rm1 $rm_x $rm1_y {} l $rm1_l guard 0
set pad_x [expr {$rm_x + $rm_w / 2}]
rect m1 [expr {$pad_x - 0.17}] 4.8 [expr {$pad_x + 0.17}] [expr {$rl_y + 1.0}]
rect m2 [expr {$pad_x - 0.2}] 4.8 [expr {$pad_x + 0.2}] 5.2
via via1 $pad_x 5.0
via via2 $pad_x 5.0

# vlow across to its vertical on metal3, under the first driver's tracks
rect m1 [expr {$pad_x - 0.17}] [expr {$rl_y + $rl_l + 3.1}] [expr {$pad_x + 0.17}] [expr {$rm2_y + 1.0}]
via via1 $pad_x 19.0
via via2 $pad_x 19.0
rect m3 [expr {$pad_x - 0.17}] 18.8 -60.4 19.2
via via2 -60.6 19.0

# vmid across to its vertical, vdd up to the supply line
set vmid_y [expr {($rm2_y + $rm2_l + 4.16 + $rm1_y) / 2}]
rect m1 [expr {$pad_x - 0.17}] [expr {$rm2_y + $rm2_l + 3.1}] [expr {$pad_x + 0.17}] [expr {$rm1_y + 1.0}]
via via1 $pad_x $vmid_y
rect m2 $pad_x [expr {$vmid_y - 0.2}] -62.8 [expr {$vmid_y + 0.2}]
set vdd_y [expr {$rm1_y + $rm1_l + 3.1}]
via via1 $pad_x $vdd_y
rect m2 [expr {$pad_x - 0.2}] [expr {$vdd_y - 0.2}] [expr {$pad_x + 0.2}] 150.0
rect m2 [expr {$pad_x - 0.2}] 149.6 -61.6 150.0

# mid-rail MIM: four equal MIMs in a column, plates right, bottom plates on the vss link
set cmid_side 24.93   ;# four: 5.03 pF, a 50 um MIM within 0.1%
set cmid_x -98.0
set bus_x -69.5
for {set j 0} {$j < 4} {incr j} {
    set y [expr {13.0 + 27.0 * $j}]
    device cap_mim_m3_1 Cmid$j $cmid_x $y sideways w $cmid_side l $cmid_side
    set yc [expr {$y + ($cmid_side + 0.4) / 2}]
    rect m4 [expr {$cmid_x + $cmid_side + 0.465}] [expr {$yc - 4.0}] [expr {$bus_x + 0.8}] [expr {$yc + 4.0}]
    foreach dy {-2.5 0 2.5} {
        via via4 $bus_x [expr {$yc + $dy}]
    }
}
rect m3 $cmid_x 4.8 [expr {$cmid_x + 6.0}] [expr {13.0 + 27.0 * 3 + $cmid_side + 0.4}]
rect m5 [expr {$bus_x - 1.0}] 8.2 [expr {$bus_x + 1.0}] [expr {13.0 + 27.0 * 3 + $cmid_side}]
via via4 $bus_x 9.0
rect m4 [expr {$bus_x - 2.0}] 8.6 $bus_x 9.4
via via3 [expr {$bus_x - 1.8}] 9.0
rect m3 [expr {$bus_x - 2.6}] 8.8 [expr {$bus_x - 1.8}] 9.2
via via2 [expr {$bus_x - 2.5}] 9.0
rect m2 [expr {$bus_x - 2.7}] 8.8 -62.8 9.2

# ---- Ports and output ----

foreach {name layer x1 y1 x2 y2} [list \
        tp  m5 [expr {$array_right / 2 - 1.0}] [expr {$array_top + 1.0}] [expr {$array_right / 2 + 1.0}] [expr {$array_top + 7.0}] \
        tn  m5 [expr {$array_right / 2 - 1.0}] -7.0 [expr {$array_right / 2 + 1.0}] -1.0 \
        vdd m2 -62.0 140.0 -61.6 141.0 \
        vss m1 [expr {$vss_spine - 0.17}] 100.0 [expr {$vss_spine + 0.17}] 101.0] {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

select top cell
gds write capbank
quit -noprompt
