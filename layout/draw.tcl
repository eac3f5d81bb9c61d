# Drawing procedures shared by the layout scripts of rhotank
#
# A script sets `cell_name` before it sources this file and builds its
# device cells with `device`, places them with `place` and wires them with
# the rectangle, via and wire procedures below. Coordinates are in um.

proc report {text} {
    global cell_name
    puts stdout "$cell_name: $text"
    flush stdout
}

# Snap a coordinate in um to the 5 nm grid
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint a rectangle given by two corners
proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
        [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    paint $layer
}

# Paint a via of the given level with its metals. Via1 to Via4 get 50 nm of
# metal on every side for the end-cap rule, and TopVia1 gets the 0.42 um of
# TopMetal1 that its cut needs.
proc via {level x0 y0 x1 y1} {
    set lower m$level
    set upper m[expr {$level + 1}]
    if {$level <= 4} {
        rect $lower [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
        rect $upper [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    } elseif {$level == 5} {
        rect m6 [expr {$x0 - 0.32}] [expr {$y0 - 0.32}] [expr {$x1 + 0.32}] [expr {$y1 + 0.32}]
    }
    rect via$level $x0 $y0 $x1 $y1
}

# Stack vias from metal `from` up to metal `to` over one box
proc stack {from to x0 y0 x1 y1} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x0 $y0 $x1 $y1
    }
}

# Paint a square pad around a point
proc pad {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Paint vertical and horizontal wires
proc vwire {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc hwire {layer y x0 x1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Contact a bare gate beside it, with a poly stub from x to the contact at xc
proc gate_contact {x xc y} {
    rect poly $x [expr {$y - 0.1}] $xc [expr {$y + 0.1}]
    pad poly $xc $y 0.15
    pad pc $xc $y 0.08
    rect m1 [expr {$xc - 0.15}] [expr {$y - 0.2}] [expr {$xc + 0.15}] [expr {$y + 0.2}]
}

# Lift a Metal1 point to metal `to`, with pads large enough for the area rules
proc lift {x y to} {
    for {set level 1} {$level < $to} {incr level} {
        via $level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        pad m[expr {$level + 1}] $x $y 0.2
    }
}

# Join two points in either order with a horizontal wire
proc span {layer y xa xb width {grow 0}} {
    hwire $layer $y [expr {min($xa, $xb) - $grow}] [expr {max($xa, $xb) + $grow}] $width
}

# Build a device cell from the kit's own draw procedure, centred on its origin
proc device {name type parameters} {
    set parameters [dict merge [sg13g2::${type}_defaults] $parameters]
    set parameters [sg13g2::${type}_check $parameters]
    cellname create $name
    pushstack $name
    sg13g2::${type}_draw $parameters
    popstack
}

# Place a device cell with its origin at x y
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [snap $x]um [snap $y]um
}

# Label a net, as a port when it has an index
proc label_net {name layer x y {port ""}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    if {$port ne ""} {
        select area label
        port make $port
        select clear
    }
}

# Find the centre of strip i of a MOS cell, counted from the left
proc strip_x {x nf pitch i} {
    return [expr {$x + ($i - $nf / 2.0) * $pitch}]
}

# Join chosen strips of a MOS with a Metal3 bar: vias on strips of the given parity
proc strap {x nf pitch parity y0 y1 {metal2 0}} {
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set xs [strip_x $x $nf $pitch $i]
        if {$metal2} {
            rect via1 [expr {$xs - 0.1}] $y0 [expr {$xs + 0.1}] $y1
            rect m2 [expr {$xs - 0.1}] [expr {$y0 - 0.05}] [expr {$xs + 0.1}] [expr {$y1 + 0.05}]
        }
        rect via2 [expr {$xs - 0.1}] $y0 [expr {$xs + 0.1}] $y1
    }
    rect m3 [expr {[strip_x $x $nf $pitch 0] - 0.15}] [expr {$y0 - 0.05}] \
        [expr {[strip_x $x $nf $pitch $nf] + 0.15}] [expr {$y1 + 0.05}]
}

