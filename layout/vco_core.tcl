# rhotank VCO core layout

set cell_name vco_core
source [file join [file dirname [info script]] draw.tcl]

set build build/gds
file mkdir $build

# Build the device cells
report "building device cells"
set mos {doports 0 guard 0 conn_gates 1}

# Keep Metal2 off the strips of the switches and the pair, and contact half
# of each finger. Full-length strips couple drain to source across every
# finger, and the silicided diffusion adds only about an ohm.
set short {viasrc 0 viadrn 0 diffcov 50}
device switch sg13_lv_nmos [dict merge $mos $short {w 2 l 0.13 nf 4}]
device mp sg13_lv_pmos [dict merge $mos $short {w 3.6 l 0.13 nf 16 guard 1}]
device mn sg13_lv_nmos [dict merge $mos $short {w 3.6 l 0.13 nf 8 guard 1}]

# Cut the varactor's strip vias to 80%, because at l = 0.5 um the kit's full
# strip vias come within 0.11 um of the gate bar (M2.b)
device varactor sg13_lv_pmos [dict merge $mos {w 2 l 0.5 nf 12 guard 1 viasrc 80 viadrn 80}]

# Leave the logic gates bare, to be joined and contacted beside the devices,
# and keep Metal2 off the strips of the small NMOS, which would fall under the
# M2.d area
device logic_p sg13_lv_pmos {doports 0 guard 0 w 1 l 0.13 nf 1 topc 0 botc 0 viagate 0}
device logic_n sg13_lv_nmos {doports 0 guard 0 w 0.5 l 0.13 nf 1 topc 0 botc 0 viagate 0 viasrc 0 viadrn 0}

device cap_unit cap_cmim {w 4.83 l 4.83 doports 0}
device cap_cp cap_cmim {w 14 l 14 doports 0}
device cap_cn cap_cmim {w 12 l 12 doports 0}
device cap_cv cap_cmim {w 16 l 16 doports 0}
device cap_cf cap_cmim {w 12.6 l 12.6 doports 0}

# Draw the resistors without a contact bar (CntB.h1) or a guard ring of their own
set rppd {doports 0 guard 0 bar 0 w 0.5}
device res_rp rppd [dict merge $rppd {l 38}]
device res_rn rppd [dict merge $rppd {l 13}]
device res_rv rppd [dict merge $rppd {l 19}]
device res_row rppd [dict merge $rppd {l 24 nx 48 vias 0}]

cellname create vco_core_parts
load vco_core_parts

# Draw the bank
report "drawing the bank"
set pitch_x 6.63
set pitch_y 10.3
set plate 3.015
set inner_x 11.0

# Assign a bit to each active unit, outer column first. The dummy (D) and
# bit 0 sit on a diagonal at the centre, and bits 1 to 3 share the array's
# centroid.
set pattern {
    {2 3 3 2}
    {3 0 1 3}
    {3 1 D 3}
    {2 3 3 2}
}

# Set each bit's slot in the centre column and the track order in each row
set slot_x {3 -5.25 2 -1.75 1 1.75 0 5.25}
set track_y {-3.765 -5.115 -6.465}

# Find the centre of a bank column and row
proc column_x {side column} {
    global inner_x pitch_x
    return [expr {$side * ($inner_x + (5 - $column) * $pitch_x)}]
}

proc row_y {row} {
    global pitch_y
    return [expr {-$row * $pitch_y}]
}

# Place the units and the ring of dummies, CA on the left (side -1) and CB on the right
set units {}
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set bit D
        if {$row >= 1 && $row <= 4 && $column >= 1 && $column <= 4} {
            set bit [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
        }
        foreach side {-1 1} {
            set x [column_x $side $column]
            set y [row_y $row]
            place cap_unit $x $y
            set tab_top [expr {$y - $plate + 0.3}]
            if {$bit eq "D"} {
                # Short the dummy's plates to each other and to nothing
                # else, so that LVS drops it and it loads no node
                rect m5 [expr {$x - 0.6}] $tab_top [expr {$x + 0.6}] [expr {$y - $plate - 1.4}]
                via 5 [expr {$x - 0.45}] [expr {$y - $plate - 1.3}] [expr {$x + 0.45}] [expr {$y - $plate - 0.4}]
                rect m6 [expr {$x - 0.82}] [expr {$y - $plate - 1.62}] [expr {$x + 0.82}] $y
            } else {
                lappend units [list $row $column $side $bit $x $y]
            }
        }
    }
}

# Join the top plates with TopMetal1 strips along the active rows and down
# the outer and inner active columns. The strips stay 2.2 um clear of the
# dummies' own TopMetal1, so a row is cut at its dummy.
set top_pad 2.215
foreach side {-1 1} {
    foreach row {1 2 3 4} {
        set y [row_y $row]
        set spans [list 1 4]
        set dummy [lsearch [lindex $pattern [expr {$row - 1}]] D]
        if {$dummy >= 0} {set spans [list 1 $dummy [expr {$dummy + 2}] 4]}
        foreach {first last} $spans {
            rect m6 [expr {[column_x $side $first] + $side * $top_pad}] [expr {$y - 1.2}] \
                [expr {[column_x $side $last] - $side * $top_pad}] [expr {$y + 1.2}]
        }
    }
    foreach column {1 4} {
        set x [column_x $side $column]
        rect m6 [expr {$x - 1.2}] [row_y 4] [expr {$x + 1.2}] [row_y 1]
    }
}

# Drop each bottom plate on a Metal5 tab to its bit's Metal4 track in the
# channel below, end the tracks at the switches in the centre column, and
# join a bit's tracks of every row with a collector on each side. unit_a
# stays left of the axis and unit_b right of it all the way to the dividers,
# because wiring between the two lies across the off switch and raises the
# tank capacitance at the highest code.
set collector_x {0 8.6 1 9.45 2 10.3 3 11.15}
set tracks {}
foreach row {1 2 3 4} {
    set bits [lsort -unique -decreasing [lsearch -all -inline -not [lindex $pattern [expr {$row - 1}]] D]]
    foreach bit $bits {
        set y [expr {[row_y $row] + [lindex $track_y [lsearch $bits $bit]]}]
        lappend tracks $row $bit $y
        set xs [dict get $slot_x $bit]
        foreach side {-1 1} {
            set outer ""
            foreach unit $units {
                lassign $unit unit_row column unit_side unit_bit x
                if {$unit_row != $row || $unit_side != $side || $unit_bit != $bit} continue
                rect m5 [expr {$x - 0.5}] [expr {[row_y $row] - $plate + 0.3}] [expr {$x + 0.5}] [expr {$y - 0.45}]
                via 4 [expr {$x - 0.45}] [expr {$y - 0.31}] [expr {$x + 0.45}] [expr {$y + 0.31}]
                if {$outer eq "" || abs($x) > abs($outer)} {set outer $x}
            }
            set bar [expr {$xs + $side * 0.55}]
            span m4 $y [expr {$outer + $side * 0.5}] [expr {$bar - $side * 0.25}] 0.8

            # Land on the bar with four cuts, widened over the gate bus
            rect m3 [expr {$xs + $side * 0.3}] [expr {$y - 0.36}] [expr {$xs + $side * 1.3}] [expr {$y + 0.36}]
            rect via3 [expr {$xs + $side * 0.4}] [expr {$y - 0.31}] [expr {$xs + $side * 1.2}] [expr {$y + 0.31}]
            set xc [expr {$side * [dict get $collector_x $bit]}]
            via 3 [expr {$xc - 0.15}] [expr {$y - 0.25}] [expr {$xc + 0.15}] [expr {$y + 0.25}]
        }
    }
}

# Set the fan-out levels below the bank, where unit_a and the gates turn left and unit_b right
set column_top -8.0
set levels {}
foreach {net level} {a3 -57.5 a2 -58.5 a1 -59.5 a0 -60.5 s3 -61.5 s2 -62.5 s1 -63.5 s0 -64.5
                     b3 -57.5 b2 -58.5 b1 -59.5 b0 -60.5} {
    dict set levels $net $level
}

# Centre each row's switches on that row's track, one slot per bit, with
# short Metal3 bars to unit_a (left strips) and unit_b (right strips)
foreach {row bit y} $tracks {
    set xs [dict get $slot_x $bit]
    set count [llength [lsearch -all [lindex $pattern [expr {$row - 1}]] $bit]]
    set half [expr {($count - 1) * 1.35 + 1.17}]
    for {set index 0} {$index < $count} {incr index} {
        set ys [expr {$y + ($index - ($count - 1) / 2.0) * 2.7}]
        place switch $xs $ys 90
        foreach {strip side} {-1.02 -1 0 -1 1.02 -1 -0.51 1 0.51 1} {
            set y0 [expr {$ys + $strip - 0.1}]
            set y1 [expr {$ys + $strip + 0.1}]
            rect via1 [expr {$xs + $side * 0.115}] $y0 [expr {$xs + $side * 0.415}] $y1
            rect m2 [expr {$xs + $side * 0.065}] [expr {$y0 - 0.02}] [expr {$xs + $side * 0.86}] [expr {$y1 + 0.02}]
            rect via2 [expr {$xs + $side * 0.45}] $y0 [expr {$xs + $side * 0.8}] $y1
        }
    }
    rect m3 [expr {$xs - 0.8}] [expr {$y - $half}] [expr {$xs - 0.3}] [expr {$y + $half}]
    rect m3 [expr {$xs + 0.3}] [expr {$y - $half}] [expr {$xs + 0.8}] [expr {$y + $half}]
}
# Run the gate buses on both sides of each slot
dict for {bit xs} $slot_x {
    set gate_level [dict get $levels s$bit]
    foreach side {-1 1} {
        set xg [expr {$xs + $side * 1.22}]
        rect m2 [expr {$xg - 0.145}] $column_top [expr {$xg + 0.145}] [expr {$gate_level - 0.3}]
    }
    stack 2 4 [expr {$xs - 1.32}] [expr {$gate_level - 0.2}] [expr {$xs - 1.12}] [expr {$gate_level + 0.2}]
    pad m3 [expr {$xs - 1.22}] $gate_level 0.2

    # Run the collectors from the first track down to the fan-out
    set first ""
    foreach {row track_bit y} $tracks {
        if {$track_bit == $bit && ($first eq "" || $y > $first)} {set first $y}
    }
    foreach {side net} {-1 a 1 b} {
        set xc [expr {$side * [dict get $collector_x $bit]}]
        set level [dict get $levels $net$bit]
        vwire m3 $xc [expr {$level - 0.2}] [expr {$first + 0.3}] 0.3
        via 3 [expr {$xc - 0.15}] [expr {$level - 0.2}] [expr {$xc + 0.15}] [expr {$level + 0.2}]
    }
}

# Tie the substrate between the middle slots, to vss above the bank
rect psd -0.15 [expr {$column_top + 1.0}] 0.15 [expr {[row_y 5] - $plate}]
rect psc -0.08 [expr {$column_top + 0.9}] 0.08 [expr {[row_y 5] - $plate + 0.1}]
rect m1 -0.13 [expr {$column_top + 1.0}] 0.13 [expr {[row_y 5] - $plate}]

# Draw the dividers below the fan-out. The left row holds RA and RT of each
# bit and the right row RC and RB, in groups of 12 segments of 24 um with
# bit 3 outermost. Every chain ends on a top head, and mid joins both rows on
# Metal4 above them.
report "drawing the dividers and drivers"
set res_pitch 0.98
set res_top -72.0
set res_y [expr {$res_top - 12.24}]
set driver_y -104.0
set group_index {3 0 2 1 1 2 0 3}

# Find segment j of a bit's group on one side, and a point u um into its left group
proc seg_x {side bit j} {
    global group_index res_pitch
    return [expr {$side * (46.6 - ([dict get $group_index $bit] * 12 + $j) * $res_pitch)}]
}

proc left_x {bit u} {
    global group_index res_pitch
    return [expr {-47.1 + [dict get $group_index $bit] * 12 * $res_pitch + $u}]
}

# Lift a resistor head from Metal1 to a Metal3 pad
proc head_via {x y} {
    via 1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pad m2 $x $y 0.23
    via 2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pad m3 $x $y 0.2
}

place res_row -23.57 $res_y
place res_row 23.57 $res_y
set res_bottom [expr {$res_y - 12.24}]
dict for {bit xs} $slot_x {
    foreach side {-1 1} {
        foreach {first second} {0 1 2 3 4 5 6 7 8 9 10 11} {
            span m1 $res_bottom [seg_x $side $bit $first] [seg_x $side $bit $second] 0.29
        }
        set top_pairs {1 2 5 6 7 8 9 10}
        if {$side == 1} {lappend top_pairs 3 4}
        foreach {first second} $top_pairs {
            span m1 $res_top [seg_x $side $bit $first] [seg_x $side $bit $second] 0.29
        }
    }

    # Lift the chain ends: unit_a, mid, true and mid on the left, unit_b, mid and vss on the right
    foreach {side j} {-1 0 -1 3 -1 4 -1 11 1 0 1 3 1 11} {
        head_via [seg_x $side $bit $j] $res_top
    }

    # Join the mid node of both rows
    set mid_y [expr {-71.2 + [dict get $group_index $bit] * 0.7}]
    foreach {side j} {-1 3 -1 11 1 3} {
        set x [seg_x $side $bit $j]
        vwire m3 $x $res_top [expr {$mid_y + 0.2}] 0.3
        via 3 [expr {$x - 0.15}] [expr {$mid_y - 0.15}] [expr {$x + 0.15}] [expr {$mid_y + 0.15}]
    }
    span m4 $mid_y [seg_x -1 $bit 3] [seg_x 1 $bit 3] 0.4 0.2

    # Fan the bank nets out, across on Metal4 and down on Metal3
    set xa [seg_x -1 $bit 0]
    set xb [seg_x 1 $bit 0]
    set xg [left_x $bit 2.0]
    foreach {net x_from x_drop y_end} [list \
        a$bit [expr {-[dict get $collector_x $bit]}] $xa $res_top \
        b$bit [dict get $collector_x $bit] $xb $res_top \
        s$bit [expr {$xs - 1.22}] $xg [expr {$driver_y + 4.45}]] {
        set y [dict get $levels $net]
        span m4 $y $x_from $x_drop 0.6 0.15
        via 3 [expr {$x_drop - 0.15}] [expr {$y - 0.2}] [expr {$x_drop + 0.15}] [expr {$y + 0.2}]
        vwire m3 $x_drop $y_end [expr {$y + 0.2}] 0.3
    }

    # Place the bit driver under the left group: the complement inverter at
    # A, and the NOR of the switch and enb at B and C
    set ya [expr {$driver_y + 1.8}]
    set yn [expr {$driver_y + 4.6}]
    set ym [expr {$driver_y + 3.325}]
    foreach u {1.745 4.165 5.965} {
        set x [left_x $bit $u]
        place logic_p $x $ya
        place logic_n $x $yn
        rect poly [expr {$x - 0.065}] [expr {$ya + 0.6}] [expr {$x + 0.065}] [expr {$yn - 0.35}]
    }
    gate_contact [left_x $bit 1.745] [left_x $bit 1.045] $ym
    gate_contact [left_x $bit 4.165] [left_x $bit 3.465] $ym
    gate_contact [left_x $bit 5.965] [left_x $bit 6.665] $ym

    # Tie the sources to the rails
    foreach u {1.49 6.22} {
        vwire m1 [left_x $bit $u] $driver_y [expr {$ya - 0.3}] 0.26
    }
    foreach u {1.49 3.91 6.22} {
        vwire m1 [left_x $bit $u] [expr {$yn + 0.1}] [expr {$driver_y + 6.2}] 0.3
    }

    # Join the inverter drains to the NOR gate at B and to the drop from the bank
    set xd [left_x $bit 2.0]
    vwire m2 $xd [expr {$ya - 0.3}] [expr {$yn + 0.1}] 0.2
    via 1 [expr {$xd - 0.1}] [expr {$yn - 0.1}] [expr {$xd + 0.1}] [expr {$yn + 0.1}]
    via 2 [expr {$xd - 0.1}] [expr {$yn - 0.1}] [expr {$xd + 0.1}] [expr {$yn + 0.1}]
    via 1 [expr {$xd - 0.1}] [expr {$ym - 0.1}] [expr {$xd + 0.1}] [expr {$ym + 0.1}]
    span m1 $ym $xd [left_x $bit 3.465] 0.2

    # Join the true bit from the drains of B and C up to RT
    set xt [left_x $bit 4.42]
    vwire m2 $xt [expr {$ya - 0.3}] [expr {$yn + 0.55}] 0.2
    vwire m2 $xt [expr {$yn - 0.15}] [expr {$yn + 0.55}] 0.3
    via 1 [expr {$xt - 0.1}] [expr {$yn - 0.1}] [expr {$xt + 0.1}] [expr {$yn + 0.1}]
    via 2 [expr {$xt - 0.1}] [expr {$yn + 0.3}] [expr {$xt + 0.1}] [expr {$yn + 0.5}]
    vwire m3 $xt [expr {$yn + 0.25}] $res_top 0.3
    span m1 $yn $xt [left_x $bit 5.71] 0.3

    # Join the inner node of the PMOS stack
    foreach u {3.91 5.71} {
        via 2 [expr {[left_x $bit $u] - 0.1}] [expr {$ya - 0.1}] [expr {[left_x $bit $u] + 0.1}] [expr {$ya + 0.1}]
    }
    span m3 $ya [left_x $bit 3.91] [left_x $bit 5.71] 0.3

    # Take the band input down to its pin and enb up to its bus
    set xband [left_x $bit 1.045]
    lift $xband $ym 3
    vwire m3 $xband [expr {$driver_y - 1.2}] $ym 0.3
    lift [left_x $bit 6.665] $ym 4

    # Tie the end of RB to vss
    set xv [seg_x 1 $bit 11]
    vwire m3 $xv [expr {$driver_y + 6.0}] $res_top 0.3
    stack 1 3 [expr {$xv - 0.1}] [expr {$driver_y + 6.1}] [expr {$xv + 0.1}] [expr {$driver_y + 6.3}]
    pad m2 $xv [expr {$driver_y + 6.2}] 0.23
}

# Place the enable inverter in the right half and run enb along the drivers
set ya [expr {$driver_y + 1.8}]
set yn [expr {$driver_y + 4.6}]
set ym [expr {$driver_y + 3.325}]
set xe 4.0
place logic_p $xe $ya
place logic_n $xe $yn
rect poly [expr {$xe - 0.065}] [expr {$ya + 0.6}] [expr {$xe + 0.065}] [expr {$yn - 0.35}]
set xen [expr {$xe - 0.7}]
gate_contact $xe $xen $ym
lift $xen $ym 3
vwire m3 $xen [expr {$driver_y - 1.2}] $ym 0.3
set xo [expr {$xe + 0.255}]
vwire m2 $xo [expr {$ya - 0.3}] [expr {$yn + 0.1}] 0.2
via 1 [expr {$xo - 0.1}] [expr {$yn - 0.1}] [expr {$xo + 0.1}] [expr {$yn + 0.1}]
lift $xo $ym 4
vwire m1 [expr {$xe - 0.255}] $driver_y [expr {$ya - 0.3}] 0.26
vwire m1 [expr {$xe - 0.255}] [expr {$yn + 0.1}] [expr {$driver_y + 6.2}] 0.3
span m4 $ym [left_x 3 6.665] $xo 0.4 0.2

# Lay the vss rail with its substrate tie above the drivers and vdd with its well tie below
set rail_left -48.7
set rail_right 48.7
hwire m1 [expr {$driver_y + 6.2}] $rail_left $rail_right 0.6
rect psd -47.3 [expr {$driver_y + 6.05}] 47.3 [expr {$driver_y + 6.35}]
rect psc -47.2 [expr {$driver_y + 6.12}] 47.2 [expr {$driver_y + 6.28}]
hwire m1 $driver_y $rail_left $rail_right 0.6
rect nwell -47.6 [expr {$driver_y - 0.7}] 47.6 [expr {$driver_y + 2.7}]
rect nsd -47.3 [expr {$driver_y - 0.15}] 47.3 [expr {$driver_y + 0.15}]
rect nsc -47.2 [expr {$driver_y - 0.08}] 47.2 [expr {$driver_y + 0.08}]

# Draw the pair with its coupling capacitors and gate resistors, mirrored
# about the axis, the p side (MP, CN, RP) left and the n side (MN, CP, RN) right
report "drawing the pair and the varactors"
set pair_y 32.8
set varactor_y 13.1
set spine_x 27.0

place mp -14 $pair_y
place mn 14 $pair_y
place cap_cn [expr {-$spine_x}] $pair_y
place cap_cp $spine_x $pair_y
place cap_cf 0 $pair_y
place res_rp -27.5 42.4 90
place res_rn 20.74 42.4 90

# Take the drains up to TopMetal1, and the sources and guard rings down to the supplies
foreach {x nf} {-14 16 14 8} {
    strap $x $nf 0.51 1 [expr {$pair_y + 0.17}] [expr {$pair_y + 0.8}] 1
    strap $x $nf 0.51 0 [expr {$pair_y - 0.8}] [expr {$pair_y - 0.17}] 1
    set x0 [strip_x $x $nf 0.51 1]
    set x1 [strip_x $x $nf 0.51 [expr {$nf - 1}]]
    stack 3 6 [expr {$x0 - 0.1}] [expr {$pair_y + 0.17}] [expr {$x1 + 0.1}] [expr {$pair_y + 0.8}]
    set ring [expr {($nf / 2.0) * 0.51 + 0.46}]
    foreach side {-1 1} {
        set xr [expr {$x + $side * $ring}]
        stack 1 3 [expr {$xr - 0.1}] [expr {$pair_y - 2.44}] [expr {$xr + 0.1}] [expr {$pair_y - 2.24}]
        pad m2 $xr [expr {$pair_y - 2.34}] 0.2
    }
    rect m3 [expr {$x - $ring - 0.25}] [expr {$pair_y - 0.2}] [expr {$x + $ring + 0.25}] 28.8
    rect via2 [expr {$x - 0.72}] [expr {$pair_y + 1.92}] [expr {$x + 0.72}] [expr {$pair_y + 2.12}]
    rect m3 [expr {$x - 0.77}] [expr {$pair_y + 1.87}] [expr {$x + 0.77}] [expr {$pair_y + 2.17}]
    vwire m3 $x [expr {$pair_y + 1.87}] 42.6 0.6
}

# Route the supplies to the straps at the core edges
hwire m3 29.3 -48.7 -14 1.0
hwire m3 29.3 14 48.7 1.0

# Cover the top plates on TopMetal1 and join them to the drains
foreach {x half} [list [expr {-$spine_x}] 6.6 $spine_x 7.6 0 7.1] {
    rect m6 [expr {$x - $half}] [expr {$pair_y - $half}] [expr {$x + $half}] [expr {$pair_y + $half}]
}
rect m6 -21.0 [expr {$pair_y - 1.5}] -7.0 [expr {$pair_y + 2.5}]
rect m6 8.75 [expr {$pair_y - 1.5}] 20.0 [expr {$pair_y + 2.5}]

# Take the bottom plate of CF to the n side
rect m5 6.9 [expr {$pair_y - 1.0}] 11.1 [expr {$pair_y + 2.2}]
via 5 9.1 [expr {$pair_y - 0.8}] 11.0 [expr {$pair_y + 2.0}]

# Cross-couple the gates on Metal4 to tabs on the bottom plates of CP and CN.
# The tabs keep Via4 off the plate beneath a MIM, which Magic refuses (MIM.i).
hwire m4 36.3 -14.3 18.85 0.6
via 3 -14.31 35.99 -13.69 36.61
rect m5 18.0 35.9 19.6 36.7
via 4 18.1 35.99 18.75 36.61

# Run gate_n above CF, whose bottom plate is ind_n
hwire m4 41.0 -21.3 14.3 0.6
via 3 13.69 40.69 14.31 41.31
rect m5 -21.4 39.1 -20.4 41.4
via 4 -21.25 40.69 -20.6 41.31

# Connect RP from gate_p to the tank node and RN from gate_n to vbn, with
# Metal2 pads on the heads of both and of RVP and RVN above the M2.d area
foreach {x half y} {-27.5 19.24 42.4 20.74 6.74 42.4 -20.74 9.74 23.7 20.74 9.74 23.7} {
    pad m2 [expr {$x - $half}] $y 0.23
    pad m2 [expr {$x + $half}] $y 0.23
}
set rp_gate -8.26
set rp_tank -46.74
hwire m3 42.4 -14.3 $rp_gate 0.6
via 2 [expr {$rp_gate - 0.1}] 42.3 [expr {$rp_gate + 0.1}] 42.5
stack 2 5 [expr {$rp_tank - 0.1}] 42.3 [expr {$rp_tank + 0.1}] 42.5
pad m3 $rp_tank 42.4 0.2
pad m4 $rp_tank 42.4 0.2
via 5 [expr {$rp_tank - 0.35}] 42.05 [expr {$rp_tank + 0.35}] 42.75
rect m6 -47.6 41.3 -24.0 43.5
rect via6 [expr {-$spine_x - 2.5}] 41.3 [expr {-$spine_x + 2.5}] 43.5
via 2 13.9 42.3 14.1 42.5
set vbn_x 27.48
via 2 [expr {$vbn_x - 0.1}] 42.3 [expr {$vbn_x + 0.1}] 42.5
pad m3 $vbn_x 42.4 0.3

# Draw the varactor pair with its coupling capacitors and gate resistors
place varactor -11 $varactor_y
place varactor 11 $varactor_y
place cap_cv [expr {-$spine_x}] $varactor_y
place cap_cv $spine_x $varactor_y
place res_rv -20.74 23.7 90
place res_rv 20.74 23.7 90
foreach side {-1 1} {
    set x [expr {$side * 11}]
    strap $x 12 0.88 0 [expr {$varactor_y - 0.1}] [expr {$varactor_y + 0.1}]
    strap $x 12 0.88 1 [expr {$varactor_y - 0.1}] [expr {$varactor_y + 0.1}]
    set xr [expr {$x - $side * 5.74}]
    stack 1 3 [expr {$xr - 0.1}] [expr {$varactor_y - 1.64}] [expr {$xr + 0.1}] [expr {$varactor_y - 1.44}]
    pad m2 $xr [expr {$varactor_y - 1.54}] 0.2
    rect m3 [expr {$xr - 0.15}] [expr {$varactor_y - 1.69}] [expr {$x - $side * 5.2}] [expr {$varactor_y + 0.15}]
    rect via2 [expr {$x - 0.72}] [expr {$varactor_y + 1.12}] [expr {$x + 0.72}] [expr {$varactor_y + 1.32}]
    rect m3 [expr {$x - 0.77}] [expr {$varactor_y + 1.07}] [expr {$x + 0.77}] [expr {$varactor_y + 1.37}]
    vwire m3 $x [expr {$varactor_y + 1.07}] 23.9 0.6
    via 2 [expr {$x - 0.1}] 23.6 [expr {$x + 0.1}] 23.8
    via 3 [expr {$x - 0.31}] 15.79 [expr {$x + 0.31}] 16.41
    set xc [expr {$side * 17.6}]
    span m4 16.1 $x $xc 0.6 0.35
    rect m5 [expr {$side * 18.6}] 15.7 [expr {$side * 17.15}] 16.5
    via 4 [expr {$xc - 0.33}] 15.79 [expr {$xc + 0.32}] 16.41
    rect m6 [expr {$side * 18.4}] 4.5 [expr {$side * 35.6}] 21.7
    set xv [expr {$side * 30.48}]
    via 2 [expr {$xv - 0.1}] 23.6 [expr {$xv + 0.1}] 23.8
    vwire m3 $xv 23.6 24.85 0.3
}

# Join both varactors on vtune and both gate resistors on vvar. The vtune bar
# stays narrow over the gates and widens between the devices, where it
# carries the differential current of the pair.
hwire m3 $varactor_y -16.43 16.43 0.3
hwire m3 $varactor_y -5.6 5.6 2.0
hwire m3 24.7 -30.63 30.63 0.3

# Run the tank spines on TopMetal2 and join every TopMetal1 plate beneath
foreach side {-1 1} {
    set x [expr {$side * $spine_x}]
    rect m7 [expr {$x - 3.0}] [expr {[row_y 4] - 1.8}] [expr {$x + 3.0}] 44.5
    foreach {y0 y1} {27.0 38.6 5.3 20.9} {
        rect via6 [expr {$x - 2.5}] $y0 [expr {$x + 2.5}] $y1
    }

    # Widen the crossings onto the bank rows, 0.6 um inside the MIM corners
    foreach row {1 2 4} {
        set y [row_y $row]
        rect m6 [expr {$x - 4.0}] [expr {$y - 1.8}] [expr {$x + 4.0}] [expr {$y + 1.8}]
        rect m7 [expr {$x - 4.0}] [expr {$y - 1.8}] [expr {$x + 4.0}] [expr {$y + 1.8}]
        rect via6 [expr {$x - 3.5}] [expr {$y - 1.8}] [expr {$x + 3.5}] [expr {$y + 1.8}]
    }
}

# Run the supply straps at the core edges and tie the centre column to vss
vwire m2 $rail_left $driver_y 29.8 1.0
vwire m2 $rail_right [expr {$driver_y + 6.2}] 29.8 1.0
via 2 -49.0 29.0 -48.4 29.6
via 2 48.4 29.0 49.0 29.6
via 1 -49.0 [expr {$driver_y - 0.2}] -48.4 [expr {$driver_y + 0.2}]
via 1 48.4 [expr {$driver_y + 6.0}] 49.0 [expr {$driver_y + 6.4}]
vwire m1 0 [expr {$column_top + 1.0}] 3.95 0.26
via 1 -0.1 3.6 0.1 3.8
hwire m2 3.7 -0.15 $rail_right 0.6

# Label the ports and the inner nets that the benches probe
report "labelling"
label_net vdd m2 $rail_left -60 1
label_net vss m2 $rail_right -60 2
label_net ind_p m7 [expr {-$spine_x}] 43.5 3
label_net ind_n m7 $spine_x 43.5 4
label_net vbn m3 $vbn_x 42.65 5
label_net vtune m3 0 $varactor_y 6
label_net vvar m3 0 24.7 7
set port 8
foreach bit {0 1 2 3} {
    label_net band$bit m3 [left_x $bit 1.045] [expr {$driver_y - 1.0}] $port
    incr port
}
label_net en m3 $xen [expr {$driver_y - 1.0}] 12
label_net xpair_gate_p m4 0 36.3
label_net xpair_gate_n m4 0 41.0
label_net xtank_gate_vp m3 -11 20
label_net xtank_gate_vn m3 11 20
foreach bit {0 3} {
    set xs [dict get $slot_x $bit]
    label_net xtank_unit_a$bit m3 [expr {-[dict get $collector_x $bit]}] -30
    label_net xtank_unit_b$bit m3 [dict get $collector_x $bit] -30
    label_net xtank_switch$bit m2 [expr {$xs - 1.22}] -30
}

# Flatten into the one cell that is signed off, and write it
load vco_core_parts
flatten vco_core
load vco_core
select top cell
report "bounding box [box values] um"
drc check
drc catchup
report "[drc list count total] errors in Magic's own rules"
gds write $build/vco_core.magic.gds
report "wrote $build/vco_core.magic.gds"
quit -noprompt
