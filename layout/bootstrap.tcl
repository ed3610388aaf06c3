# Abo-Gray driver in the current cell: one row of fingers, drains and sources up to a
# channel of metal3 tracks, gates down to a second channel, capacitors beyond both
# the gate net has one track, in the lower channel beside vdd and away from pgate and
# the clock complement, which fall at turn-on and would pull the gate below vss; the
# drains on it drop there, since a second track in the upper channel doubled its wiring
# capacitance. pgate has one short track, the lowest of the upper channel, and M8 reaches
# it through its upper gate contact: pgate's wiring to ground slows M8 at both edges, about
# 14 mV of stress at ss_cold for each fF. The doubler's nodes keep to the lower channel,
# each beside the clock that pumps it, since joins to the upper channel took about a fifth
# of the pump's swing and slowed the first charge of C3 after start-up
# fingers: name kind width length left right gate tie
# battery: size of C3, the finger it sits over and the finger whose column takes its top plate
# outer: net and channel of each port drop at the outer end; exit: net and channel run out
# to the inner end; fills the caller's track (y of each net and channel), port (x of each drop)
# and span (x at either end of each track)
proc draw_bootstrap {fingers top_nets bottom_nets battery outer exit} {
    upvar 1 track track port port span span
    array unset track
    array unset port
    array unset span

    # row
    set x 0.0
    set previous nfet
    set drops {}
    set gates {}
    set rowtop 0.0
    foreach {name kind width length left right gate tie} $fingers {
        if {$kind ne $previous} {
            set x [expr {$x + 0.8}]
            set previous $kind
        }
        if {$kind eq "nfet"} {
            set lastn $name
        }
        # nwells of different nets need 1.27 um
        set gap [expr {$kind eq "pfet" ? 2.0 : 1.6}]
        set device [place_finger $name $kind $width $length [expr {$x + 0.085}] $tie]
        dict set devices $name $device
        set y [dict get $device y]
        set rowtop [expr {max($rowtop, [dict get $device top])}]

        set strap [expr {[dict get $device left] - 0.5}]
        draw_wire metal1 0.26 [dict get $device drain] $y $strap $y
        lappend drops $strap $y $left
        set strap [expr {[dict get $device right] + 0.5}]
        draw_wire metal1 0.26 [dict get $device source] $y $strap $y
        lappend drops $strap $y $right

        set upper [expr {2 * $y - [dict get $device gate]}]
        lappend gates [dict get $device x] [dict get $device gate] $upper $gate

        # both gate contacts get the metal1 minimum area, which the unused one lacks on its own
        foreach {contact below above} [list $upper -0.13 0.19 [dict get $device gate] -0.19 0.13] {
            draw_box metal1 [expr {[dict get $device x] - 0.145}] [expr {$contact + $below}] [expr {[dict get $device x] + 0.145}] [expr {$contact + $above}]
        }
        set x [expr {[dict get $device right] + $gap}]
    }
    set rowend [expr {$x - $gap}]

    # substrate ties of the nmos rings
    draw_box locali 0.0 -0.085 [dict get [dict get $devices $lastn] right] 0.085

    # tracks
    set pitch 0.8
    set index 0
    foreach net $top_nets {
        set track($net,top) [expr {$rowtop + 1.2 + $index * $pitch}]
        incr index
    }
    set channeltop $track([lindex $top_nets end],top)
    set index 0
    foreach net $bottom_nets {
        set track($net,bottom) [expr {-1.2 - $index * $pitch}]
        incr index
    }
    set channelbottom $track([lindex $bottom_nets end],bottom)

    # a net with a track in the upper channel takes its drains there; a gate whose net has none
    # in the lower channel is reached from above
    foreach {x y net} $drops {
        set side [expr {[info exists track($net,top)] ? "top" : "bottom"}]
        drop_to_track $x $y $track($net,$side) via1
        lappend reach($net,$side) $x
    }
    foreach {x lower upper net} $gates {
        if {[info exists track($net,bottom)]} {
            set y $lower
            set side bottom
        } else {
            set y $upper
            set side top
        }
        draw_wire metal1 0.26 $x $y $x $track($net,$side)
        draw_via via1 $x $track($net,$side)
        draw_via via2 $x $track($net,$side)
        lappend reach($net,$side) $x
    }

    # battery capacitor above the tracks
    lassign $battery size under column
    set c3x [dict get [dict get $devices $under] x]
    set c3y [expr {$channeltop + 3.5 + $size / 2.0}]
    set pad [draw_mim $c3x $c3y $size s 0.9]
    drop_to_track $c3x $pad $track(cbot,top)
    lappend reach(cbot,top) $c3x
    set strap [dict get [dict get $devices $column] x]
    set island [bring_out_top $strap $c3y $size s]
    drop_to_track $strap $island $track(ctop,top)
    lappend reach(ctop,top) $strap

    # clock doubler capacitors below the gate tracks, under fingers whose drains all rise
    foreach {cap top bottom under} {c1 boost_on clk m12a c2 boostb clkb m12c} {
        set unit [dict get $devices $under]
        set cx [dict get $unit x]
        set cy [expr {$channelbottom - 3.5 - 2.25}]
        set pad [draw_mim $cx $cy 4.5 n 0.9]
        set side [expr {[dict get $unit right] + 0.8}]
        draw_wire metal2 0.2 $cx $pad $side $pad
        drop_to_track $side $pad $track($bottom,bottom)
        lappend reach($bottom,bottom) $side
        set island [bring_out_top $cx $cy 4.5 n]
        set side [expr {[dict get $unit left] - 0.8}]
        draw_wire metal2 0.2 $cx $island $side $island
        drop_to_track $side $island $track($top,bottom)
        lappend reach($top,bottom) $side
        set cellbottom [expr {$cy - 2.25 - 1.0}]
    }

    # joins between the channels and ports at the outer end
    set x -1.2
    foreach net $top_nets {
        if {$net ni $bottom_nets} {
            continue
        }
        draw_wire metal2 0.2 $x $track($net,top) $x $track($net,bottom)
        draw_via via2 $x $track($net,top)
        draw_via via2 $x $track($net,bottom)
        lappend reach($net,top) $x
        lappend reach($net,bottom) $x
        set x [expr {$x - $pitch}]
    }
    foreach {net side} $outer {
        draw_wire metal2 0.2 $x $track($net,$side) $x $cellbottom
        draw_via via2 $x $track($net,$side)
        lappend reach($net,$side) $x
        set port($net) $x
        set x [expr {$x - $pitch}]
    }
    set cellright [expr {$rowend + 2.0}]
    lassign $exit net side
    lappend reach($net,$side) $cellright

    foreach name [array names reach] {
        lassign [split $name ,] net side
        set xs [lsort -real $reach($name)]
        set span($name) [list [lindex $xs 0] [lindex $xs end]]
        draw_wire metal3 0.4 [expr {[lindex $xs 0] - 0.2}] $track($net,$side) [expr {[lindex $xs end] + 0.2}] $track($net,$side)
    }
}
