proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc draw_box {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# wire of a given width between two points on one axis
proc draw_wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    foreach var {x1 y1 x2 y2} {
        set $var [on_grid [set $var]]
    }
    if {$x1 == $x2} {
        draw_box $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        draw_box $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# cut with its two metals; each metal overhangs the drawn cut by 0.06 to 0.07
array set cuts {
    mcon {0.17 locali 0.0 metal1 0.06}
    via1 {0.26 metal1 0.06 metal2 0.06}
    via2 {0.28 metal2 0.06 metal3 0.06}
    via3 {0.32 metal3 0.07 metal4 0.07}
}

proc draw_via {type x y} {
    global cuts
    set x [on_grid $x]
    set y [on_grid $y]
    lassign $cuts($type) size lower lowergrow upper uppergrow
    set half [expr {$size / 2.0}]
    foreach {layer grow} [list $lower $lowergrow $upper $uppergrow] {
        set reach [expr {$half + $grow}]
        draw_box $layer [expr {$x - $reach}] [expr {$y - $reach}] [expr {$x + $reach}] [expr {$y + $reach}]
    }
    draw_box $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal2 drop from a point to a metal3 track, with via1 at the start when asked
proc drop_to_track {x y1 y2 {start ""}} {
    if {$start ne ""} {
        draw_via via1 $x $y1
    }
    draw_wire metal2 0.2 $x $y1 $x $y2
    draw_via via2 $x $y2
}

# mim unit: metal3 bottom plate, capm, metal4 top plate over the contact
# the bottom plate runs out by reach on one side (n or s) to a via2 pad of the same size on every unit
proc draw_mim {x y size side reach} {
    set half [expr {$size / 2.0}]
    set sign [expr {$side eq "n" ? 1 : -1}]
    draw_box metal3 [expr {$x - $half - 0.2}] [expr {$y - $half - 0.2}] [expr {$x + $half + 0.2}] [expr {$y + $half + 0.2}]
    draw_box metal3 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$y + $sign * ($half + $reach)}]
    draw_box mimcap [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    draw_box mimcapcontact [expr {$x - $half + 0.2}] [expr {$y - $half + 0.2}] [expr {$x + $half - 0.2}] [expr {$y + $half - 0.2}]
    draw_box metal4 [expr {$x - $half + 0.1}] [expr {$y - $half + 0.1}] [expr {$x + $half - 0.1}] [expr {$y + $half - 0.1}]
    set pad [expr {$y + $sign * ($half + $reach - 0.3)}]
    draw_via via2 $x $pad
    return $pad
}

# top plate of a lone mim brought out past its bottom plate to a metal3 island
proc bring_out_top {x y size side} {
    set half [expr {$size / 2.0}]
    set sign [expr {$side eq "n" ? 1 : -1}]
    set island [expr {$y + $sign * ($half + 1.8)}]
    draw_wire metal4 0.6 $x $y $x $island
    draw_via via3 $x $island
    draw_via via2 $x $island
    draw_box metal3 [expr {$x - 0.3}] [expr {$island - 0.3}] [expr {$x + 0.3}] [expr {$island + 0.3}]
    return $island
}

# one finger of a kit transistor with its guard ring bottom on y (0 unless given)
# tie 1 puts the ring's contacts on its right side, where the source strap crosses it; tie top puts them
# on its top side, for a device whose source is not its body's rail
# gencell leaves the box on the new instance
# returns centre, ring edges, drain and source columns and the bottom gate contact
proc place_finger {name type width length x {tie 0} {y 0}} {
    set y [on_grid $y]
    box ${x}um ${y}um ${x}um ${y}um
    set ring [expr {$tie eq "top" ? {viagt 100} : [list viagr [expr {$tie ? 100 : 0}]]}]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 x$name w $width l $length nf 1 guard 1 {*}$ring
    lassign [box values] x1 y1 x2 y2
    foreach var {x1 y1 x2 y2} {
        set $var [expr {[set $var] * 0.005}]
    }
    set centre [expr {($x1 + $x2) / 2.0}]
    set middle [expr {($y1 + $y2) / 2.0}]
    set column [expr {$length / 2.0 + 0.145}]
    return [dict create x $centre y $middle left [expr {$x1 + 0.18}] right [expr {$x2 - 0.18}] \
        top [expr {$y2 - 0.18}] drain [expr {$centre - $column}] source [expr {$centre + $column}] \
        gate [expr {$middle - $width / 2.0 - 0.275}]]
}

proc pin {name layer x y} {
    draw_box $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
    port make
}
