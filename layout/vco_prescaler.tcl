# rhotank prescaler layout

set cell_name vco_prescaler
source [file join [file dirname [info script]] draw.tcl]

set build build/gds
file mkdir $build

# List the schematic's devices in the order of their rows, each with the
# nets of its left strip, gate and right strip. Source and drain are
# interchangeable, so each device is turned to share a strip net with its
# neighbour wherever it can.
set devices {}
proc mos {name type w l left gate right} {
    global devices
    lappend devices [list $name $type $w $l $left $gate $right]
}

# Start a group, whose two rows begin at the same x
proc group {} {
    global devices
    lappend devices group
}

# Add a TSPC flop. A stage or the retime flop is sized for the gated
# clock and has the keepers of y; a stage also has the clear devices.
proc flop {prefix clock data kind {inverse ""}} {
    set x ${prefix}_x
    set y ${prefix}_y
    set q ${prefix}_q
    set px ${prefix}_px
    set ny ${prefix}_ny
    set nq ${prefix}_nq
    if {$inverse eq ""} {set inverse ${prefix}_qn}
    if {$kind eq "sync"} {
        set size {0.6 0.3 0.4 0.5 0.8 0.6 0.6 0.3}
    } else {
        set size {0.8 0.4 1.0 1.2 2.0 1.6 2.4 1.2}
    }
    if {$kind eq "stage"} {set data $q}
    lassign $size p12 n1 p3 n23 p4 n45 forward_p forward_n
    set name [string toupper [string map {_ ""} $prefix]]
    group

    # NMOS row
    mos ${name}_N1 n $n1 0.13 vss $data $x
    if {$kind eq "stage"} {mos ${name}_CX n 0.3 0.13 $x clear_any vss}
    mos ${name}_N3 n $n23 0.13 vss $clock $ny
    mos ${name}_N2 n $n23 0.13 $ny $x $y
    if {$kind ne "sync"} {mos ${name}_KN n 0.15 0.5 $y $q $ny}
    mos ${name}_N5 n $n45 0.13 vss $y $nq
    mos ${name}_N4 n $n45 0.13 $nq $clock $q
    mos ${name}_WN n 0.15 0.5 $q $inverse vss
    mos ${name}_FN n $forward_n 0.13 vss $q $inverse

    # PMOS row
    mos ${name}_P1 p $p12 0.13 vdd $data $px
    mos ${name}_P2 p $p12 0.13 $px $clock $x
    mos ${name}_P3 p $p3 0.13 vdd $clock $y
    if {$kind eq "stage"} {mos ${name}_CY p 0.3 0.13 $y clear_b vdd}
    if {$kind ne "sync"} {mos ${name}_KP p 0.15 0.5 vdd $q $y}
    mos ${name}_P4 p $p4 0.13 vdd $y $q
    mos ${name}_WP p 0.15 0.5 $q $inverse vdd
    mos ${name}_FP p $forward_p 0.13 vdd $q $inverse
    return $inverse
}

# Clear, the input gates and the clock
group
mos EN_N n 0.3 0.13 vss enable enable_b
mos CR_N1 n 0.3 0.13 vss clear clear_b
mos CR_N2 n 0.3 0.13 clear_b enable_b vss
mos CA_N n 0.4 0.13 vss clear_b clear_any
mos EN_P p 0.6 0.13 vdd enable enable_b
mos CR_P1 p 0.6 0.13 vdd enable_b clear_stack
mos CR_P2 p 0.6 0.13 clear_stack clear clear_b
mos CA_P p 0.8 0.13 vdd clear_b clear_any
group
mos IN_N2 n 3.0 0.13 vss div2_clk input_stack
mos IN_N1 n 3.0 0.13 input_stack enable clock_b
mos CK_N n 2.0 0.13 vss clock_b clock
mos IN_P1 p 3.0 0.13 vdd div2_clk clock_b
mos IN_P2 p 3.0 0.13 clock_b enable vdd
mos CK_P p 4.0 0.13 vdd clock_b clock

# Synchroniser, the gate and the four stages
flop sync1 clock gate sync
flop sync2 clock sync1_q sync
flop retime clock_b sync2_q retime open
group
mos GT_N3 n 0.4 0.13 vss clear_any gated_b
mos GT_N1 n 1.2 0.13 gated_b clock and_stack
mos GT_N2 n 1.2 0.13 and_stack open vss
mos GC_N n 1.5 0.13 vss gated_b gated
mos GT_P2 p 0.6 0.13 vdd open open_stack
mos GT_P1 p 3.0 0.13 vdd clock open_stack
mos GT_P3 p 3.0 0.13 open_stack clear_any gated_b
mos GC_P p 3.0 0.13 vdd gated_b gated
set clock gated
foreach bit {0 1 2 3} {
    set inverse [expr {$bit == 3 ? "carry" : ""}]
    set clock [flop bit$bit $clock "" stage $inverse]
    mos BIT${bit}_ON n 0.3 0.13 vss $clock count$bit
    mos BIT${bit}_OP p 0.6 0.13 vdd $clock count$bit
}

# Strip offset from the gate centre, as the kit's generator draws it
proc offset {length} {
    return [dict get {0.13 0.255 0.5 0.47} $length]
}

# Place the devices along two rows, each with its gate contact to the left
# and its own column for every terminal; a row's neighbours keep 0.55 um
# between columns, so the Metal2 and Metal4 risers never meet. Neighbours
# that share a strip net are joined on Metal1 and route one of the two.
report "placing [llength $devices] entries"
set cursor_n 0.0
set cursor_p 0.0
set last_n {}
set last_p {}
set placed {}
set bridges {}
set nets [dict create]
foreach entry $devices {
    if {$entry eq "group"} {
        set cursor_n [expr {max($cursor_n, $cursor_p)}]
        set cursor_p $cursor_n
        continue
    }
    lassign $entry name type w l left gate right
    set half [offset $l]
    set cursor cursor_$type
    set x [expr {[set $cursor] + $half + 0.7}]
    set $cursor [expr {$x + $half + 0.4}]
    lappend placed [list $name $type $w $l $x $left $gate $right]
    lassign [set last_$type] last_net last_x
    set joined [expr {$left eq $last_net && $left ni {vdd vss}}]
    if {$joined} {lappend bridges [list $type $last_x [expr {$x - $half}]]}
    foreach {net column kind} [list $gate [expr {$x - $half - 0.55}] gate \
                                   $left [expr {$x - $half}] strip \
                                   $right [expr {$x + $half}] strip] {
        if {$net in {vdd vss} || ($joined && $kind eq "strip" && $column < $x)} {continue}
        dict lappend nets $net [list $column $type $kind]
    }
    set last_$type [list $right [expr {$x + $half}]]
}
set width [expr {max($cursor_n, $cursor_p) + 0.5}]

# Leave out the nets that the joints complete
foreach net [dict keys $nets] {
    if {[llength [dict get $nets $net]] == 1} {dict unset nets $net}
}

# Give each net one Metal3 track, packing the tracks from the left edge
set ends {}
set track [dict create]
foreach net [lsort [dict keys $nets]] {
    set columns [lmap terminal [dict get $nets $net] {lindex $terminal 0}]
    set left [tcl::mathfunc::min {*}$columns]
    dict set span $net [list $left [expr {max([tcl::mathfunc::max {*}$columns], $left + 0.5)}]]
}
foreach net [lsort -command {apply {{a b} {
    global span
    expr {[lindex [dict get $span $a] 0] < [lindex [dict get $span $b] 0] ? -1 : 1}
}}} [dict keys $nets]] {
    lassign [dict get $span $net] left right
    set index 0
    while {$index < [llength $ends] && [lindex $ends $index] > $left - 0.8} {incr index}
    if {$index == [llength $ends]} {lappend ends $right} else {lset ends $index $right}
    dict set track $net $index
}
set tracks [llength $ends]
report "[dict size $nets] nets on $tracks tracks, [format %.2f $width] um long"

# Set the rows around the channel
set n_height [tcl::mathfunc::max {*}[lmap device $placed {
    expr {[lindex $device 1] eq "n" ? max([lindex $device 2], 0.3) : 0}}]]
set p_height [tcl::mathfunc::max {*}[lmap device $placed {
    expr {[lindex $device 1] eq "p" ? max([lindex $device 2], 0.3) : 0}}]]
set vss_y 0.0
set n_top [expr {$vss_y + 0.6 + $n_height}]
set n_gate [expr {$n_top + 0.4}]
set first_track [expr {$n_gate + 0.6}]
set p_gate [expr {$first_track + 0.8 * $tracks - 0.1}]
set p_bottom [expr {$p_gate + 0.4}]
set vdd_y [expr {$p_bottom + $p_height + 0.6}]
proc track_y {net} {
    global first_track track
    return [expr {$first_track + 0.8 * [dict get $track $net]}]
}

# Build one device cell for each size
report "building device cells"
set bare {doports 0 guard 0 topc 0 botc 0 viagate 0 viasrc 0 viadrn 0}
set cells {}
foreach device $placed {
    lassign $device name type w l
    set cell [format "%s_%d_%d" $type [expr {round($w * 100)}] [expr {round($l * 100)}]]
    if {$cell ni $cells} {
        device $cell sg13_lv_${type}mos [dict merge $bare [list w $w l $l]]
        lappend cells $cell
    }
}

cellname create vco_prescaler_parts
load vco_prescaler_parts

# Draw each device with its gate contact and its terminals
report "drawing the devices"
foreach device $placed {
    lassign $device name type w l x left gate right
    set half [offset $l]
    set height [expr {max($w, 0.3)}]
    set cell [format "%s_%d_%d" $type [expr {round($w * 100)}] [expr {round($l * 100)}]]
    set gate_x [expr {$x - $half - 0.55}]
    if {$type eq "n"} {
        place $cell $x [expr {$n_top - $height / 2.0}]
        rect poly [expr {$x - $l / 2.0}] [expr {$n_top - 0.05}] [expr {$x + $l / 2.0}] [expr {$n_gate + 0.1}]
        gate_contact $x $gate_x $n_gate
        set rail $vss_y
        set strip_y [expr {$n_top - 0.15}]
    } else {
        place $cell $x [expr {$p_bottom + $height / 2.0}]
        rect poly [expr {$x - $l / 2.0}] [expr {$p_gate - 0.1}] [expr {$x + $l / 2.0}] [expr {$p_bottom + 0.05}]
        gate_contact $x $gate_x $p_gate
        set rail $vdd_y
        set strip_y [expr {$p_bottom + 0.15}]
    }
    foreach {net column y} [list $gate $gate_x [expr {$type eq "n" ? $n_gate : $p_gate}] \
                                 $left [expr {$x - $half}] $strip_y \
                                 $right [expr {$x + $half}] $strip_y] {
        if {$net in {vdd vss}} {
            vwire m1 $column [expr {min($y, $rail)}] [expr {max($y, $rail)}] 0.26
            continue
        }
        if {![dict exists $nets $net] || [lsearch -exact -index 0 [dict get $nets $net] $column] < 0} {
            continue
        }
        set level [track_y $net]

        # NMOS terminals rise on Metal2, PMOS terminals drop on Metal4
        if {$type eq "n"} {
            via 1 [expr {$column - 0.1}] [expr {$y - 0.1}] [expr {$column + 0.1}] [expr {$y + 0.1}]
            vwire m2 $column $y $level 0.2
            via 2 [expr {$column - 0.1}] [expr {$level - 0.1}] [expr {$column + 0.1}] [expr {$level + 0.1}]
        } else {
            stack 1 4 [expr {$column - 0.1}] [expr {$y - 0.1}] [expr {$column + 0.1}] [expr {$y + 0.1}]
            foreach layer {m2 m3} {
                rect $layer [expr {$column - 0.15}] [expr {$y - 0.25}] [expr {$column + 0.15}] [expr {$y + 0.25}]
            }
            vwire m4 $column $level $y 0.2
            via 3 [expr {$column - 0.1}] [expr {$level - 0.1}] [expr {$column + 0.1}] [expr {$level + 0.1}]
        }
    }
}

# Join the shared strips of neighbours on Metal1
foreach bridge $bridges {
    lassign $bridge type from to
    set y [expr {$type eq "n" ? $n_top - 0.15 : $p_bottom + 0.15}]
    hwire m1 $y [expr {$from - 0.13}] [expr {$to + 0.13}] 0.26
}

# Lay each net's track, filling between via pads that stand closer than
# the Metal3 notch rule allows
report "drawing the tracks"
dict for {net columns} $span {
    lassign $columns left right
    set y [track_y $net]
    hwire m3 $y [expr {$left - 0.15}] [expr {$right + 0.15}] 0.2
    set columns [lsort -real [lmap terminal [dict get $nets $net] {lindex $terminal 0}]]
    foreach a [lrange $columns 0 end-1] b [lrange $columns 1 end] {
        if {$b - $a < 0.66} {hwire m3 $y $a $b 0.3}
    }
}

# Lay the rails with the substrate and well ties, and the well over the PMOS row
report "drawing the rails and ties"
hwire m1 $vss_y 0 $width 0.6
hwire m1 $vdd_y 0 $width 0.6
rect psd 0.2 [expr {$vss_y - 0.15}] [expr {$width - 0.2}] [expr {$vss_y + 0.15}]
rect psc 0.3 [expr {$vss_y - 0.08}] [expr {$width - 0.3}] [expr {$vss_y + 0.08}]
rect nwell 0 [expr {$p_gate - 0.1}] $width [expr {$vdd_y + 0.5}]
rect nsd 0.3 [expr {$vdd_y - 0.15}] [expr {$width - 0.3}] [expr {$vdd_y + 0.15}]
rect nsc 0.4 [expr {$vdd_y - 0.08}] [expr {$width - 0.4}] [expr {$vdd_y + 0.08}]

# Label the ports and the probed gated clock on their tracks, beside the
# first via, because a label on a via moves to the cut layer
report "labelling"
label_net vdd m1 0.3 $vdd_y 1
label_net vss m1 0.3 $vss_y 2
set index 3
foreach net {div2_clk enable gate clear count0 count1 count2 count3 carry gated} {
    set x [expr {[lindex [dict get $span $net] 0] + 0.25}]
    if {$net eq "gated"} {
        label_net $net m3 $x [track_y $net]
    } else {
        label_net $net m3 $x [track_y $net] $index
        incr index
    }
}

# Flatten into the one cell that is signed off, and write it
load vco_prescaler_parts
flatten vco_prescaler
load vco_prescaler
select top cell
report "bounding box [box values] um"
drc check
drc catchup
report "[drc list count total] errors in Magic's own rules"
gds write $build/vco_prescaler.magic.gds
report "wrote $build/vco_prescaler.magic.gds"
quit -noprompt
