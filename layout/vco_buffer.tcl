# rhotank output buffer layout

set cell_name vco_buffer
source [file join [file dirname [info script]] draw.tcl]

set build build/gds
file mkdir $build

# Build the device cells
report "building device cells"
set bare {doports 0 guard 0 topc 0 botc 0 viagate 0 viasrc 0 viadrn 0}
device m2 sg13_lv_pmos [dict merge $bare {w 4.5 l 0.18}]
device m1 sg13_lv_nmos [dict merge $bare {w 1.5 l 0.18}]
device mpu sg13_lv_pmos [dict merge $bare {w 0.5 l 0.13}]
device mf sg13_lv_nmos [dict merge $bare {w 3 l 0.13}]
device m4 sg13_lv_pmos [dict merge $bare {w 2.1 l 0.18}]
device m3 sg13_lv_nmos [dict merge $bare {w 0.75 l 0.18}]
device c1 cap_cmim {w 5.8 l 5.8 doports 0}

# Fold R1 into eight segments of 12.5 um, without a contact bar (CntB.h1)
# or a guard ring of its own
device r1 rppd {doports 0 guard 0 bar 0 w 0.5 l 12.5 nx 8 vias 0}

cellname create vco_buffer_parts
load vco_buffer_parts

# Set the rails, the rows and the columns
set vss_y 0.0
set vdd_y 9.5
set mid_y 4.75
set gate_y 4.0
set n_top 3.6
set p_bottom 4.4
set width 29.5
set cap_x 3.9
set res_x 16.26
set column_a 25.0
set column_b 26.4
set column_c 28.5

# Offset the strips from the gate, at l = 0.18 um (columns A and C) and 0.13 um (B)
set strip_a 0.28
set strip_b 0.255

# Place a MOS by the edge of its active that faces the gap between the rows
proc place_mos {cell x w side} {
    global n_top p_bottom
    if {$side eq "n"} {
        place $cell $x [expr {$n_top - $w / 2.0}]
    } else {
        place $cell $x [expr {$p_bottom + $w / 2.0}]
    }
}

# Lift a Metal1 point to Metal3 with a Metal2 pad that meets the M2 area rule
proc lift3 {x y} {
    via 1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pad m2 $x $y 0.2
    via 2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Draw the coupling capacitor with its top plate out to the tank edge
report "drawing C1 and R1"
place c1 $cap_x $mid_y
rect m6 0 [expr {$mid_y - 1.2}] $cap_x [expr {$mid_y + 1.2}]

# Draw R1 two microns clear of the MIM, both ends on the right heads:
# gate on the bottom segment and stage1 on the top one
place r1 $res_x $mid_y 90
set head_x [expr {$res_x + 6.53}]
set tail_x [expr {$res_x - 6.53}]
set segment_y {}
for {set i 0} {$i < 8} {incr i} {
    lappend segment_y [expr {$mid_y + ($i - 3.5) * 0.98}]
}
foreach {first second} {0 1 2 3 4 5 6 7} {
    vwire m1 $tail_x [lindex $segment_y $first] [lindex $segment_y $second] 0.29
}
foreach {first second} {1 2 3 4 5 6} {
    vwire m1 $head_x [lindex $segment_y $first] [lindex $segment_y $second] 0.29
}
set gate_head [lindex $segment_y 0]
set stage1_head [lindex $segment_y 7]

# Take the bottom plate out on Metal5 to the gate head of R1
hwire m5 $gate_head [expr {$cap_x + 3.0}] [expr {$head_x + 0.2}] 0.6
lift $head_x $gate_head 5

# Place the stages: M2 over M1 and MPU over MF, which share stage1, then M4 over M3
report "drawing the stages"
place_mos m2 $column_a 4.5 p
place_mos m1 $column_a 1.5 n
place_mos mpu $column_b 0.5 p
place_mos mf $column_b 3.0 n
place_mos m4 $column_c 2.1 p
place_mos m3 $column_c 0.75 n

# Join each column's gates and contact them in the gap between the rows
foreach {x length side} [list $column_a 0.18 -1 $column_b 0.13 1 $column_c 0.18 -1] {
    rect poly [expr {$x - $length / 2.0}] [expr {$n_top - 0.1}] [expr {$x + $length / 2.0}] [expr {$p_bottom + 0.1}]
    gate_contact $x [expr {$x + $side * 0.7}] $gate_y
}

# Tie the sources to the rails
foreach {x w} [list [expr {$column_a - $strip_a}] 4.5 [expr {$column_b + $strip_b}] 0.5 [expr {$column_c - $strip_a}] 2.1] {
    vwire m1 $x [expr {$p_bottom + $w - 0.1}] $vdd_y 0.26
}
foreach {x w} [list [expr {$column_b + $strip_b}] 3.0 [expr {$column_c - $strip_a}] 0.75] {
    vwire m1 $x $vss_y [expr {$n_top - $w + 0.1}] 0.26
}

# Join foot from the source of M1 to the drain of MF
set foot_y 2.5
span m1 $foot_y [expr {$column_a + $strip_a}] [expr {$column_b - $strip_b}] 0.26

# Join stage1: the drains of M2 and MPU on Metal1, the drain of M1 on
# Metal2 below the gate contact, and R1 on Metal3 along the top segment
set stage1_x [expr {($column_a + $strip_a + $column_b - $strip_b) / 2.0}]
set bar_y 4.65
set jog_y 3.0
span m1 $bar_y [expr {$column_a + $strip_a}] [expr {$column_b - $strip_b}] 0.36
lift3 $stage1_x $bar_y
via 1 [expr {$column_a - $strip_a - 0.1}] [expr {$jog_y - 0.1}] [expr {$column_a - $strip_a + 0.1}] [expr {$jog_y + 0.1}]
span m2 $jog_y [expr {$column_a - $strip_a}] $stage1_x 0.3 0.1
via 2 [expr {$stage1_x - 0.1}] [expr {$jog_y - 0.1}] [expr {$stage1_x + 0.1}] [expr {$jog_y + 0.1}]
vwire m3 $stage1_x [expr {$jog_y - 0.15}] [expr {$stage1_head + 0.15}] 0.3
lift3 $head_x $stage1_head
pad m3 $head_x $stage1_head 0.2
span m3 $stage1_head $head_x $stage1_x 0.3

# Take stage1 on to the gate of M4 and M3
set contact_c [expr {$column_c - 0.7}]
span m3 $gate_y $stage1_x $contact_c 0.3 0.15
lift3 $contact_c $gate_y

# Join the gate of M2 and M1 to the gate head of R1 on Metal2
set contact_a [expr {$column_a - 0.7}]
vwire m2 $head_x $gate_head [expr {$gate_y + 0.15}] 0.3
span m2 $gate_y $head_x $contact_a 0.3 0.15
via 1 [expr {$contact_a - 0.1}] [expr {$gate_y - 0.1}] [expr {$contact_a + 0.1}] [expr {$gate_y + 0.1}]

# Take en down to the bottom edge on Metal2
set en_x [expr {$column_b + 0.7}]
via 1 [expr {$en_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$en_x + 0.1}] [expr {$gate_y + 0.1}]
vwire m2 $en_x [expr {$vss_y - 0.3}] [expr {$gate_y + 0.15}] 0.3

# Join the output drains and take out to the far edge on Metal2
set out_x [expr {$column_c + $strip_a}]
vwire m1 $out_x [expr {$n_top - 0.6}] [expr {$p_bottom + 0.6}] 0.26
via 1 [expr {$out_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$out_x + 0.1}] [expr {$gate_y + 0.1}]
hwire m2 $gate_y [expr {$out_x - 0.15}] $width 0.3

# Lay the rails along the cell, with the substrate and well ties under the stages
report "drawing the rails and ties"
set tie_left [expr {$column_a - 1.0}]
set tie_right [expr {$width - 0.3}]
hwire m1 $vss_y 0 $width 0.6
hwire m1 $vdd_y 0 $width 0.6
rect psd $tie_left [expr {$vss_y - 0.15}] $tie_right [expr {$vss_y + 0.15}]
rect psc [expr {$tie_left + 0.1}] [expr {$vss_y - 0.08}] [expr {$tie_right - 0.1}] [expr {$vss_y + 0.08}]
rect nwell $tie_left $gate_y $width [expr {$vdd_y + 0.5}]
rect nsd [expr {$tie_left + 0.3}] [expr {$vdd_y - 0.15}] $tie_right [expr {$vdd_y + 0.15}]
rect nsc [expr {$tie_left + 0.4}] [expr {$vdd_y - 0.08}] [expr {$tie_right - 0.1}] [expr {$vdd_y + 0.08}]

# Label the ports and the inner nets
report "labelling"
label_net in m6 0.1 $mid_y 1
label_net out m2 [expr {$width - 0.1}] $gate_y 2
label_net vdd m1 [expr {$width - 0.1}] $vdd_y 3
label_net vss m1 [expr {$width - 0.1}] $vss_y 4
label_net en m2 $en_x [expr {$vss_y - 0.2}] 5
label_net gate m2 [expr {$head_x + 0.5}] $gate_y
label_net stage1 m3 $stage1_x 6.0
label_net foot m1 [expr {$column_a + 0.7}] $foot_y

# Flatten into the one cell that is signed off, and write it
load vco_buffer_parts
flatten vco_buffer
load vco_buffer
select top cell
report "bounding box [box values] um"
drc check
drc catchup
report "[drc list count total] errors in Magic's own rules"
gds write $build/vco_buffer.magic.gds
report "wrote $build/vco_buffer.magic.gds"
quit -noprompt
