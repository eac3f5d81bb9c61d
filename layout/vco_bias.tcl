# rhotank bias layout

set cell_name vco_bias
source [file join [file dirname [info script]] draw.tcl]

set build build/gds
file mkdir $build

# Paint a substrate tie strip
proc substrate_tie {x0 x1 y} {
    rect psd $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect psc [expr {$x0 + 0.1}] [expr {$y - 0.08}] [expr {$x1 - 0.1}] [expr {$y + 0.08}]
    hwire m1 $y $x0 $x1 0.6
}

# Paint a well tie strip
proc well_tie {x0 x1 y} {
    rect nsd $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect nsc [expr {$x0 + 0.1}] [expr {$y - 0.08}] [expr {$x1 - 0.1}] [expr {$y + 0.08}]
    hwire m1 $y $x0 $x1 0.6
}

# Drop a strip to a Metal3 track
proc drop {x y_strip y_track} {
    vwire m2 $x [expr {min($y_strip, $y_track)}] [expr {max($y_strip, $y_track)}] 0.2
    via 2 [expr {$x - 0.1}] [expr {$y_track - 0.1}] [expr {$x + 0.1}] [expr {$y_track + 0.1}]
}

# Drop a strip to a Metal1 rail
proc drop_rail {x y_strip y_rail} {
    vwire m2 $x [expr {min($y_strip, $y_rail)}] [expr {max($y_strip, $y_rail)}] 0.2
    via 1 [expr {$x - 0.1}] [expr {$y_rail - 0.1}] [expr {$x + 0.1}] [expr {$y_rail + 0.1}]
}

# Contact a bare gate at a level
proc gate_at {x y_end xc y} {
    rect poly [expr {$x - 0.065}] [expr {min($y_end, $y - 0.1)}] [expr {$x + 0.065}] [expr {max($y_end, $y + 0.1)}]
    gate_contact $x $xc $y
}

# Contact a strip on Metal2
proc strip_via {x y} {
    via 1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack padded vias over a point
proc tower {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$level > $from} {pad m$level $x $y 0.2}
    }
}

# Build the device cells
report "building device cells"
set mos {doports 0 guard 0}
set bare {doports 0 guard 0 l 0.13 nf 1 topc 0 botc 0 viagate 0}
device logic_p1 sg13_lv_pmos [dict merge $bare {w 1}]
device logic_p2 sg13_lv_pmos [dict merge $bare {w 2}]
device logic_n05 sg13_lv_nmos [dict merge $bare {w 0.5 viasrc 0 viadrn 0}]
device logic_n1 sg13_lv_nmos [dict merge $bare {w 1 viasrc 0 viadrn 0}]
device trickle sg13_lv_nmos [dict merge $bare {w 1.08 viasrc 0 viadrn 0}]
device pullup sg13_lv_pmos [dict merge $bare {w 0.15 l 100}]

set top_gate {topc 1 botc 0 viagate 0 conn_gates 1}
device unit sg13_lv_nmos [dict merge $mos $top_gate {w 0.27 l 0.13 nf 1}]
device switch_1 sg13_lv_nmos [dict merge $mos $top_gate {w 4 l 0.13 nf 1}]
device switch_2 sg13_lv_nmos [dict merge $mos $top_gate {w 4 l 0.13 nf 2}]
device switch_4 sg13_lv_nmos [dict merge $mos $top_gate {w 4 l 0.13 nf 4}]
device switch_copy sg13_lv_nmos [dict merge $mos $top_gate {w 2 l 0.13 nf 1}]
device boost sg13_lv_nmos [dict merge $mos $top_gate {w 4 l 0.13 nf 8}]

# The hold diode's 15.5 um over six fingers is drawn 2.585 um a finger, 10 nm over in all
device hold sg13_lv_nmos [dict merge $mos $top_gate {w 2.585 l 8 nf 6}]

cellname create vco_bias_parts
load vco_bias_parts

# Lay the rails and the pull-up
report "drawing the logic"
set cell_right 104.0
set vdd_y 2.6
set vss_y 10.0
set pullup_x 52.3
set pullup_y 1.2
set vbn_x [expr {$pullup_x - 50.22}]
place pullup $pullup_x $pullup_y
rect nwell 0.6 0.7 [expr {$cell_right - 0.6}] [expr {$vdd_y + 3.65}]
well_tie 0.9 [expr {$cell_right - 0.9}] $vdd_y
substrate_tie 0.3 [expr {$cell_right - 0.3}] $vss_y
vwire m1 [expr {$pullup_x + 50.22}] [expr {$pullup_y - 0.105}] $vdd_y 0.3
pad m2 [expr {$pullup_x + 50.22}] $pullup_y
pad m1 $vbn_x $pullup_y
tower $vbn_x $pullup_y 1 4

# Set the logic rows and gate levels
set ya [expr {$vdd_y + 2.3}]
set yn [expr {$vdd_y + 5.6}]
set en_y 6.5
set enb_y 7.2
set vbn_low 5.3
set dg_low 9.0

# Join the vbn transmission gate
set x 5.0
place logic_p2 $x $ya
place logic_n1 $x $yn
gate_at $x [expr {$ya + 1.1}] [expr {$x - 0.8}] $en_y
gate_at $x [expr {$yn - 0.6}] [expr {$x + 0.8}] $enb_y
via 1 [expr {$x - 0.9}] [expr {$en_y - 0.1}] [expr {$x - 0.7}] [expr {$en_y + 0.1}]
drop [expr {$x - 0.8}] $en_y $enb_y
via 1 [expr {$x + 0.7}] [expr {$enb_y - 0.1}] [expr {$x + 0.9}] [expr {$enb_y + 0.1}]
drop [expr {$x + 0.8}] $enb_y $en_y
set iref_left [expr {$x - 0.255}]
strip_via $iref_left $yn
strip_via [expr {$x + 0.255}] $yn
vwire m2 [expr {$x + 0.255}] $vbn_low $yn 0.2
drop [expr {$x + 0.255}] $yn $vbn_low

# Place the trickle device and its diode switch
set x 7.4
place logic_n1 $x $yn
gate_at $x [expr {$yn - 0.6}] [expr {$x - 0.8}] $enb_y
lift [expr {$x - 0.8}] $enb_y 3
strip_via [expr {$x - 0.255}] $yn
drop [expr {$x - 0.255}] $yn $vbn_low
set x 8.9
place trickle $x $yn
gate_at $x [expr {$yn - 0.6}] [expr {$x + 0.8}] $vbn_low
lift [expr {$x + 0.8}] $vbn_low 3
vwire m1 7.655 $yn [expr {$dg_low + 0.1}] 0.26
vwire m1 8.645 $yn [expr {$dg_low + 0.1}] 0.26
hwire m1 $dg_low 7.525 8.775 0.2
vwire m1 9.155 $yn $vss_y 0.26
hwire m3 $vbn_low $vbn_x 9.85 0.3

# Join the dg transmission gate and pull-down
set x 11.3
place logic_p2 $x $ya
place logic_n1 $x $yn
gate_at $x [expr {$ya + 1.1}] [expr {$x + 0.8}] $en_y
gate_at $x [expr {$yn - 0.6}] [expr {$x - 0.8}] $enb_y
lift [expr {$x + 0.8}] $en_y 3
lift [expr {$x - 0.8}] $enb_y 3
set iref_right [expr {$x - 0.255}]
strip_via $iref_right $yn
strip_via [expr {$x + 0.255}] $yn
drop [expr {$x + 0.255}] $ya $dg_low
set x 13.7
place logic_n1 $x $yn
gate_at $x [expr {$yn - 0.6}] [expr {$x - 0.8}] $en_y
lift [expr {$x - 0.8}] $en_y 3
strip_via [expr {$x - 0.255}] $yn
drop [expr {$x - 0.255}] $yn $dg_low
vwire m1 [expr {$x + 0.255}] $yn $vss_y 0.26
hwire m3 $dg_low 11.405 13.595 0.3
set dg_x 12.5

# Draw the inverters
proc inverter {x n_cell level} {
    global ya yn vdd_y vss_y
    place logic_p1 $x $ya
    place $n_cell $x $yn
    rect poly [expr {$x - 0.065}] [expr {$ya + 0.6}] [expr {$x + 0.065}] [expr {$yn - 0.3}]
    gate_contact $x [expr {$x - 0.8}] $level
    vwire m1 [expr {$x - 0.255}] $vdd_y $ya 0.26
    vwire m1 [expr {$x - 0.255}] $yn $vss_y 0.26
    vwire m2 [expr {$x + 0.255}] $ya $yn 0.2
    strip_via [expr {$x + 0.255}] $yn
}
inverter 16.1 logic_n05 $en_y
lift 15.3 $en_y 3
via 2 [expr {16.355 - 0.1}] [expr {$enb_y - 0.1}] [expr {16.355 + 0.1}] [expr {$enb_y + 0.1}]
set enb_x 16.355

# Place the dly2 pull-up
set x 18.5
place logic_p1 $x $ya
gate_at $x [expr {$ya + 0.6}] [expr {$x - 0.8}] $en_y
lift [expr {$x - 0.8}] $en_y 3
vwire m1 [expr {$x - 0.255}] $vdd_y $ya 0.26
set dly2_x [expr {$x + 0.255}]

set bits {}
foreach {name x} {b0n 20.9 b1n 23.3 b2n 25.7 boostn 28.1} {
    inverter $x logic_n05 $en_y
    lift [expr {$x - 0.8}] $en_y 4
    lift [expr {$x + 0.255}] $enb_y 4
    dict set bits $name $x
}

# Run en and enb along the logic
hwire m3 $en_y 5.65 17.85 0.3
hwire m3 $enb_y 4.05 16.5 0.3
set en_x 14.5
vwire m4 $en_x 0 $en_y 0.3
via 3 [expr {$en_x - 0.1}] [expr {$en_y - 0.1}] [expr {$en_x + 0.1}] [expr {$en_y + 0.1}]
gate_at $en_x [expr {$pullup_y - 0.2}] $en_x [expr {$pullup_y - 0.75}]
tower $en_x [expr {$pullup_y - 0.75}] 1 4

# Set the tracks below the unit row
report "drawing the mirror"
set track_y {}
set y 11.2
foreach net {iref pg g4 g2 g1 c4 c2 c1 s2 s1_1 s1_x gsrc} {
    dict set track_y $net $y
    set y [expr {$y + 0.55}]
}

# Place the unit row
# The reference and copy units are mirrored about the centre, with MG1 and
# MC4 in the two middle places and two dummies at each end.
set unit_y 18.4
set unit_pitch 1.1
set unit_x0 3.6
set order {A D 4 q3 2 D t1 D 4 q2 D 1 c D q1 4 D t0 D 2 q0 4 D B}
set nets {
    D {iref vss} 4 {iref g4} 2 {iref g2} 1 {iref g1}
    A {pg vss} B {pg vss} c {pg c4} t1 {pg s2} t0 {s2 c2}
    q3 {pg s1_x} q2 {s1_x s1_1} q1 {s1_1 s1_x} q0 {s1_x c1}
}
set units [concat {X X} $order {X X}]
set gate_y [expr {$unit_y + 0.725}]
set spans {}
for {set i 0} {$i < [llength $units]} {incr i} {
    set x [expr {$unit_x0 + $i * $unit_pitch}]
    place unit $x $unit_y
    set kind [lindex $units $i]
    if {$kind eq "X"} {
        # Short the dummies, outer ones to vss
        rect m1 [expr {$x - 0.435}] [expr {$unit_y - 0.21}] [expr {$x + 0.435}] [expr {$unit_y + 0.345}]
        foreach side {-1 1} {
            vwire m2 [expr {$x + $side * 0.285}] [expr {$unit_y - 0.7}] $unit_y 0.2
        }
        if {$i == 0 || $i == [llength $units] - 1} {
            set xs [expr {$x + ($i == 0 ? -0.285 : 0.285)}]
            drop_rail $xs [expr {$unit_y - 0.1}] $vss_y
        } else {
            set neighbour [expr {$x + ($i == 1 ? -$unit_pitch : $unit_pitch)}]
            rect m1 [expr {min($x, $neighbour)}] [expr {$unit_y - 0.21}] [expr {max($x, $neighbour)}] [expr {$unit_y + 0.345}]
        }
        continue
    }
    foreach side {-1 1} {
        rect m1 [expr {$x + $side * 0.285 - 0.15}] [expr {$unit_y - 0.5}] [expr {$x + $side * 0.285 + 0.15}] $unit_y
    }
    rect m1 [expr {$x - 0.1}] [expr {$unit_y + 0.2}] [expr {$x + 0.1}] $gate_y
    foreach side {-1 1} net [dict get $nets $kind] {
        set xs [expr {$x + $side * 0.285}]
        if {$net eq "vss"} {
            drop_rail $xs [expr {$unit_y - 0.1}] $vss_y
        } else {
            drop $xs [expr {$unit_y - 0.1}] [dict get $track_y $net]
            dict lappend spans $net $xs
        }
    }
}

# Join the unit gates on vbn
hwire m1 $gate_y [expr {$vbn_x - 0.15}] [expr {$unit_x0 + 25 * $unit_pitch + 0.2}] 0.25
tower $vbn_x $gate_y 1 4
vwire m4 $vbn_x $pullup_y $gate_y 0.3
tower $vbn_x $vbn_low 3 4

# Place the source switches
# The copy switches sit 1 um higher so that all gates meet on one bar.
set switch_y 19.8
set bar_y [expr {$switch_y + 2.125}]
foreach {cell x strips} {
    switch_1 36.0 {gsrc g1} switch_copy 37.3 {gsrc c1}
    switch_2 39.0 {gsrc g2 gsrc} switch_copy 40.7 {gsrc c2}
    switch_4 42.9 {gsrc g4 gsrc g4 gsrc} switch_copy 45.0 {gsrc c4}
    boost 48.5 {vss gsrc vss gsrc vss gsrc vss gsrc vss}
} {
    set nf [expr {[llength $strips] - 1}]
    set y $switch_y
    set bottom [expr {$switch_y - 2.0}]
    if {$cell eq "switch_copy"} {
        set y [expr {$switch_y + 1.0}]
        set bottom [expr {$switch_y + 0.0}]
    }
    place $cell $x $y
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [strip_x $x $nf 0.51 $i]
        set net [lindex $strips $i]
        if {$net eq "vss"} {
            drop_rail $xs $bottom $vss_y
        } else {
            drop $xs $bottom [dict get $track_y $net]
            dict lappend spans $net $xs
        }
    }
}

# Join each bit's switch gates
foreach {name x0 x1} {b0n 36.0 37.3 b1n 39.0 40.7 b2n 42.9 45.0 boostn 48.5 48.5} {
    hwire m1 $bar_y [expr {$x0 - 0.13}] [expr {$x1 + 0.13}] 0.16
}

# Place the hold diode
set hold_x 77.7
place hold $hold_x $switch_y
for {set i 0} {$i <= 6} {incr i} {
    set xs [strip_x $hold_x 6 8.38 $i]
    if {$i % 2} {
        drop $xs [expr {$switch_y - 1.0}] [dict get $track_y iref]
        dict lappend spans iref $xs
    } else {
        drop_rail $xs [expr {$switch_y - 1.0}] $vss_y
    }
}

# Take iref to its track
set iref_pin 3.3
foreach x [list $iref_left $iref_right] {
    drop $x $ya [dict get $track_y iref]
    dict lappend spans iref $x
}
vwire m4 $iref_pin 0 [dict get $track_y iref] 0.3
via 3 [expr {$iref_pin - 0.1}] [expr {[dict get $track_y iref] - 0.1}] [expr {$iref_pin + 0.1}] [expr {[dict get $track_y iref] + 0.1}]
dict lappend spans iref $iref_pin

# Run each track over its span
dict for {net xs} $spans {
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    if {$net eq "s1_x"} {
        # s1_2 and s1_0 share a track on either side of the centre
        set centre [expr {$unit_x0 + 13.5 * $unit_pitch}]
        set lo {}
        set hi {}
        foreach v $xs {if {$v < $centre} {lappend lo $v} else {lappend hi $v}}
        hwire m3 [dict get $track_y $net] [expr {[tcl::mathfunc::min {*}$lo] - 0.15}] [expr {[tcl::mathfunc::max {*}$lo] + 0.15}] 0.3
        hwire m3 [dict get $track_y $net] [expr {[tcl::mathfunc::min {*}$hi] - 0.15}] [expr {[tcl::mathfunc::max {*}$hi] + 0.15}] 0.3
        continue
    }
    hwire m3 [dict get $track_y $net] [expr {$x0 - 0.15}] [expr {$x1 + 0.15}] 0.3
}

# Take the bit drives to the switch gates
set level 22.45
foreach {name x_bar} {b0n 36.65 b1n 39.85 b2n 43.95 boostn 48.5} {
    set xo [expr {[dict get $bits $name] + 0.255}]
    vwire m4 $xo $enb_y $level 0.3
    tower $xo $level 3 4
    hwire m3 $level $xo $x_bar 0.3
    rect m1 [expr {$x_bar - 0.1}] $bar_y [expr {$x_bar + 0.1}] $level
    pad m1 $x_bar $level
    tower $x_bar $level 1 3
    set level [expr {$level + 0.55}]
}

# Build the generator cells
report "drawing the generator"
device level_diode sg13_lv_nmos [dict merge $mos $top_gate {w 2.3 l 8 nf 2}]
device sink_pair sg13_lv_nmos [dict merge $mos $top_gate {w 2 l 1 nf 8}]
device hold_sink sg13_lv_nmos [dict merge $mos $top_gate {w 2 l 8 nf 1}]
device bypass sg13_lv_nmos [dict merge $mos $top_gate {w 2 l 0.13 nf 1}]
device replica sg13_lv_pmos [dict merge $mos {w 2 l 0.5 nf 12 guard 1 viagate 0 conn_gates 1}]
device source_row sg13_lv_pmos [dict merge $mos {w 2 l 2 nf 28 topc 0 botc 1 viagate 0 conn_gates 1}]

# Set the generator rows and buses
set gen_n_y 27.0
set gen_p_y 33.0
set tie_y 24.9
set bus_y {lvl 28.8 sg 29.35 vraw 29.9 dg 30.45 dly2 31.0}
set spans {}
substrate_tie 0.9 47.0 $tie_y

# Place the NMOS row
# The sink pair puts MNK's fingers outside and MNS's inside.
foreach {cell x strips gate pitch} {
    bypass 4.0 {vvar vraw} dly2 0.51
    level_diode 15.0 {vss lvl vss} lvl 8.38
    sink_pair 30.0 {vss sg vss vraw vss vraw vss sg vss} sg 1.38
    hold_sink 42.0 {vss vraw} dg 8.38
} {
    place $cell $x $gen_n_y
    set nf [expr {[llength $strips] - 1}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [strip_x $x $nf $pitch $i]
        set net [lindex $strips $i]
        if {$net eq "vss"} {
            drop_rail $xs [expr {$gen_n_y - 0.5}] $tie_y
        } elseif {$net eq "vvar"} {
            set vvar_x $xs
        } else {
            drop $xs [expr {$gen_n_y - 0.5}] [dict get $bus_y $net]
            dict lappend spans $net $xs
        }
    }
    set xg [expr {$nf == 1 ? $x : [strip_x $x $nf $pitch 0] + $pitch / 2.0}]
    if {$cell eq "bypass"} {set xg [expr {$x + 0.7}]}
    set yg [dict get $bus_y $gate]
    rect m1 [expr {$xg - 0.1}] [expr {$gen_n_y + 1.1}] [expr {$xg + 0.1}] $yg
    if {$cell eq "bypass"} {
        rect m1 [expr {$x - 0.13}] [expr {$gen_n_y + 1.035}] [expr {$xg + 0.1}] [expr {$gen_n_y + 1.215}]
    }
    pad m1 $xg $yg
    tower $xg $yg 1 3
    dict lappend spans $gate $xg
}

# Place the source row
# Drains run L M L S L M M L M L S L M L between the vdd strips. The well
# tie sits under the straps, close to the row, to keep the well clear of
# the capacitors above.
set row_x 36.0
set row_vdd [expr {$gen_p_y + 1.95}]
set strap_y {pg 34.45 lvl 35.0 sg 35.55}
place source_row $row_x $gen_p_y
rect nwell [expr {$row_x - 33.78}] [expr {$gen_p_y + 1.0}] [expr {$row_x + 33.78}] [expr {$row_vdd + 0.6}]
well_tie [expr {$row_x - 33.4}] [expr {$row_x + 33.4}] $row_vdd
set drains {lvl pg lvl sg lvl pg pg lvl pg lvl sg lvl pg lvl}
set straps {}
for {set k 0} {$k <= 28} {incr k} {
    set xs [strip_x $row_x 28 2.38 $k]
    if {$k % 2 == 0} {
        drop_rail $xs $gen_p_y $row_vdd
    } else {
        set net [lindex $drains [expr {$k / 2}]]
        drop $xs $gen_p_y [dict get $strap_y $net]
        dict lappend straps $net $xs
    }
}
dict for {net xs} $straps {
    hwire m3 [dict get $strap_y $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] 0.3
}

# Join the row's gates and straps to the buses
set pg_x 14.0
set gate_row_y [expr {$gen_p_y - 1.4}]
rect m1 [expr {$pg_x - 0.1}] $gate_row_y [expr {$pg_x + 0.1}] [expr {$gen_p_y - 1.1}]
pad m1 $pg_x $gate_row_y
tower $pg_x $gate_row_y 1 4
vwire m4 $pg_x [dict get $track_y pg] [dict get $strap_y pg] 0.3
tower $pg_x [dict get $track_y pg] 3 4
tower $pg_x [dict get $strap_y pg] 3 4
foreach {net x} {lvl 10.0 sg 25.0} {
    vwire m4 $x [dict get $bus_y $net] [dict get $strap_y $net] 0.3
    tower $x [dict get $bus_y $net] 3 4
    tower $x [dict get $strap_y $net] 3 4
    dict lappend spans $net $x
}

# Place the replicas
# Each has its own well, with the guard ring on its source.
foreach {x net} {78.0 lvl 92.5 dg} {
    place replica $x $gen_p_y
    for {set k 0} {$k <= 12} {incr k} {
        set xs [strip_x $x 12 0.88 $k]
        if {$k % 2 == 0} {
            drop $xs [expr {$gen_p_y - 0.5}] [dict get $bus_y $net]
            dict lappend spans $net $xs
        } else {
            rect m1 [expr {$xs - 0.13}] [expr {$gen_p_y + 0.7}] [expr {$xs + 0.13}] [expr {$gen_p_y + 1.2}]
            drop $xs [expr {$gen_p_y - 0.5}] [dict get $bus_y vraw]
            dict lappend spans vraw $xs
        }
    }

    hwire m1 $gen_p_y [expr {$x - 5.9}] [expr {$x - 5.2}] 0.3
    hwire m1 $gen_p_y [expr {$x + 5.2}] [expr {$x + 5.9}] 0.3
}

# Join dg to the hold diode gates
vwire m4 $dg_x $dg_low [dict get $bus_y dg] 0.3
tower $dg_x $dg_low 3 4
tower $dg_x [dict get $bus_y dg] 3 4
dict lappend spans dg $dg_x
set hold_gate_x 60.0
set hold_gate_y 21.7
rect m1 [expr {$hold_gate_x - 0.1}] [expr {$switch_y + 1.3}] [expr {$hold_gate_x + 0.1}] $hold_gate_y
pad m1 $hold_gate_x $hold_gate_y
tower $hold_gate_x $hold_gate_y 1 4
vwire m4 $hold_gate_x $hold_gate_y [dict get $bus_y dg] 0.3
tower $hold_gate_x [dict get $bus_y dg] 3 4
dict lappend spans dg $hold_gate_x

# Take dly2 up from the bypass pull-up
vwire m4 $dly2_x $ya [dict get $bus_y dly2] 0.3
tower $dly2_x $ya 2 4
tower $dly2_x [dict get $bus_y dly2] 3 4
dict lappend spans dly2 $dly2_x

# Run each bus over its span
dict for {net xs} $spans {
    hwire m3 [dict get $bus_y $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] 0.3
}

# Join vdd and vss along the cell edges
set vdd_x 0.75
set vss_x 103.45
vwire m2 $vdd_x $vdd_y $row_vdd 0.3
tower $vdd_x $vdd_y 1 2
tower $vdd_x $row_vdd 1 2
hwire m1 $row_vdd $vdd_x [expr {$row_x - 33.4}] 0.6
vwire m2 $vss_x $vss_y 62.0 0.3
tower $vss_x $vss_y 1 2
tower 46.5 $tie_y 1 3
hwire m3 $tie_y 46.5 $vss_x 0.3
tower $vss_x $tie_y 2 3

# Build the passives
report "drawing the passives"
device cap_half cap_cmim {w 25.8 l 25.8 doports 0}
device cap_boost cap_cmim {w 18.3 l 18.3 doports 0}
set rppd {doports 0 guard 0 bar 0 w 0.5 vias 0}

# Place the resistor chains
set res_y 64.5
set res_pitch 0.98
set heads {}
foreach {cell x0 length nx} {res_filter 3.5 50 76 res_bypass 78.5 43.5 20 res_boost 98.6 38 3} {
    device $cell rppd [dict merge $rppd [list l $length nx $nx]]
    place $cell [expr {$x0 + ($nx - 1) / 2.0 * $res_pitch}] $res_y
    set top [expr {$res_y + $length / 2.0 + 0.28}]
    set bottom [expr {$res_y - $length / 2.0 - 0.28}]
    for {set j 0} {$j < $nx - 1} {incr j} {
        set y [expr {$j % 2 ? $bottom : $top}]
        span m1 $y [expr {$x0 + $j * $res_pitch}] [expr {$x0 + ($j + 1) * $res_pitch}] 0.29
    }
    dict set heads $cell [list $x0 [expr {$x0 + ($nx - 1) * $res_pitch}] $top $bottom]
}
lassign [dict get $heads res_filter] vvar_head vraw_head - rf_bottom
lassign [dict get $heads res_bypass] dly2_head enb_head - by_bottom
lassign [dict get $heads res_boost] enb_boost dlyn_head dlyn_top rb_bottom
span m1 $by_bottom $enb_head $enb_boost 0.29
vwire m1 $enb_boost $by_bottom $rb_bottom 0.3

# Place the capacitors over the resistors
# The two halves of CF or CBY sit at the 0.6 um MIM space on one Metal5
# plate. That is closer than TopMetal1 may be spaced, so their top plates
# are painted together.
set cap_low 50.0
set cap_high 76.4
foreach x {18.5 46.7} {
    place cap_half $x $cap_low
    place cap_half $x $cap_high
    rect m6 [expr {$x - 12.7}] [expr {$cap_low + 12.7}] [expr {$x + 12.7}] [expr {$cap_high - 12.7}]
}
place cap_boost 90.5 $res_y

# Bridge the bottom plates to vss
rect m5 31.5 45.0 33.7 55.0
rect m5 59.5 62.0 81.5 67.0
rect m5 100.0 55.0 103.7 57.0
tower $vss_x 56.0 2 5

# Drop a top plate to Metal4 beside its capacitor
proc top_tab {x0 y0 x1 y1 xv yv} {
    rect m6 $x0 $y0 $x1 $y1
    rect m6 [expr {$xv - 1.0}] [expr {$yv - 1.0}] [expr {$xv + 1.0}] [expr {$yv + 1.0}]
    rect m5 [expr {$xv - 0.6}] [expr {$yv - 0.6}] [expr {$xv + 0.6}] [expr {$yv + 0.6}]
    rect via5 [expr {$xv - 0.31}] [expr {$yv - 0.31}] [expr {$xv + 0.31}] [expr {$yv + 0.31}]
    via 4 [expr {$xv - 0.1}] [expr {$yv - 0.1}] [expr {$xv + 0.1}] [expr {$yv + 0.1}]
}

# Drop the top plates of CF, CBY and CB
top_tab $vvar_x 39.5 6.5 41.5 $vvar_x 40.5
top_tab 59.0 36.9 61.4 38.9 61.4 37.9
top_tab 99.0 63.5 101.8 65.5 101.8 64.5

# Join vvar to the switch, filter and CF
vwire m2 $vvar_x [expr {$gen_n_y - 0.5}] 28.6 0.2
tower $vvar_x 28.6 2 4
vwire m4 $vvar_x 28.6 40.5 0.3
pad m1 $vvar_head $rf_bottom
tower $vvar_head $rf_bottom 1 4
hwire m4 $rf_bottom $vvar_head $vvar_x 0.4

# Join vraw to the filter
vwire m4 $vraw_head [dict get $bus_y vraw] $rf_bottom 0.3
tower $vraw_head [dict get $bus_y vraw] 3 4
pad m1 $vraw_head $rf_bottom
tower $vraw_head $rf_bottom 1 4

# Join dly2 to CBY and RBY
hwire m3 [dict get $bus_y dly2] $dly2_x 46.65 0.3
vwire m4 46.5 [dict get $bus_y dly2] 37.9 0.3
tower 46.5 [dict get $bus_y dly2] 3 4
tower 46.5 37.9 3 4
hwire m3 37.9 46.5 $dly2_head 0.3
tower 61.4 37.9 3 5
pad m1 $dly2_head $by_bottom
tower $dly2_head $by_bottom 1 3
vwire m3 $dly2_head 37.9 $by_bottom 0.3

# Take enb up to both timer resistors
vwire m4 $enb_x $enb_y 37.3 0.3
tower $enb_x $enb_y 3 4
tower $enb_x 37.3 3 4
set enb_join [expr {($enb_head + $enb_boost) / 2.0}]
hwire m3 37.3 $enb_x $enb_join 0.3
tower $enb_join $by_bottom 1 3
vwire m3 $enb_join 37.3 $by_bottom 0.3

# Join dlyn to CB and the boost driver
set dlyn_x 101.8
set boost_in [expr {[dict get $bits boostn] - 0.8}]
vwire m4 $boost_in $en_y $dg_low 0.3
tower $boost_in $dg_low 3 4
hwire m3 $dg_low $boost_in $dlyn_x 0.3
tower $dlyn_x $dg_low 3 4
vwire m4 $dlyn_x $dg_low $dlyn_top 0.3
pad m1 $dlyn_head $dlyn_top
tower $dlyn_head $dlyn_top 1 4
hwire m4 $dlyn_top $dlyn_head $dlyn_x 0.4

# Bring vbn and vvar to the left edge
set cell_top [expr {$res_y + 25.5}]
vwire m4 $vbn_x $gate_y [expr {$cell_top - 2.0}] 0.3
rect m6 0.3 78.0 7.0 80.0

# Drop the bit inputs to their pins
foreach name {b0n b1n b2n} {
    vwire m4 [expr {[dict get $bits $name] - 0.8}] 0 $en_y 0.3
}

# Label the ports and inner nets
report "labelling"
label_net vdd m2 $vdd_x 20.0 1
label_net vss m2 $vss_x 20.0 2
label_net iref m4 $iref_pin 0.2 3
label_net en m4 $en_x 0.2 4
set port 5
foreach name {b0n b1n b2n} {
    label_net bias[expr {$port - 5}] m4 [expr {[dict get $bits $name] - 0.8}] 0.2 $port
    incr port
}
label_net vbn m4 $vbn_x [expr {$cell_top - 2.2}] 8
label_net vvar m6 0.5 79.0 9
foreach {net layer x y} [list pg m3 $pg_x [dict get $strap_y pg] lvl m3 10.0 [dict get $bus_y lvl] \
    vraw m3 $vraw_head [dict get $bus_y vraw] sg m3 25.0 [dict get $bus_y sg] dg m3 $dg_x [dict get $bus_y dg] \
    dly2 m3 46.5 37.9 dlyn m4 $dlyn_x 30.0 enb m3 30.0 37.3 boostn m3 45.0 24.1 trk m1 8.2 $dg_low] {
    label_net $net $layer $x $y
}
foreach net {gsrc c1 c2 c4 g1 g2 g4} {
    label_net $net m3 35.5 [dict get $track_y $net]
}
foreach {net y} {b0n 22.45 b1n 23.0 b2n 23.55} {
    label_net $net m3 34.0 $y
}

# Flatten and write the cell
load vco_bias_parts
flatten vco_bias
load vco_bias
select top cell
report "bounding box [box values] um"
drc check
drc catchup
report "[drc list count total] errors in Magic's own rules"
gds write $build/vco_bias.magic.gds
report "wrote $build/vco_bias.magic.gds"
quit -noprompt
