# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sh_core.tcl
# writes build/layout/sh_core.gds; coordinates are in um on the 5 nm grid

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

# one finger of a kit transistor with its guard ring bottom on y = 0
# gencell leaves the box on the new instance
# returns centre, ring edges, drain and source columns and the bottom gate contact
proc place_finger {name type width length x {tie 0}} {
    box ${x}um 0um ${x}um 0um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 x$name w $width l $length nf 1 guard 1 viagr [expr {$tie ? 100 : 0}]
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

file mkdir build/layout
cd build/layout

# input bootstrap, Abo-Gray: one row of fingers, drains and sources up to a
# channel of metal3 tracks, gates down to a second channel, capacitors beyond both
load boot_switch
select top cell
erase *

# name kind width length left right gate tie
set fingers {
    m1   nfet 2    0.15 vdd      boost_on boostb   0
    m2   nfet 2    0.15 vdd      boostb   boost_on 0
    m3a  nfet 3    0.15 vdd      ctop     boostb   0
    m3b  nfet 3    0.15 vdd      ctop     boostb   0
    m12a nfet 4    0.15 cbot     vss      clkb     1
    m12b nfet 4    0.15 cbot     vss      clkb     1
    m12c nfet 4    0.15 cbot     vss      clkb     1
    m10  nfet 1.5  0.15 gdis     vss      clkb     1
    m5   nfet 4    0.15 pgate    cbot     clk      0
    m6   nfet 0.6  0.15 in       cbot     clk      0
    m13  nfet 0.42 0.5  pgate    cbot     gate     0
    m9   nfet 1.5  0.15 in       cbot     gate     0
    m7a  nfet 5    0.15 gate     gdis     vdd      0
    m7b  nfet 5    0.15 gate     gdis     vdd      0
    m11a nfet 7    0.15 out      in       gate     0
    m11b nfet 7    0.15 in       out      gate     0
    m8   pfet 5    0.15 gate     ctop     pgate    1
    m4   pfet 1    0.15 pgate    ctop     gate     1
    m14  pfet 4    0.15 gdis     vdd      clkb     1
}

# the gate net has one track, in the lower channel beside vdd and away from pgate and
# p1b, which fall at turn-on and would pull the gate below vss; its drains drop to it
# there, since a second track in the upper channel doubled its wiring capacitance
set top_nets {vss in out cbot ctop vdd gdis boost_on boostb pgate}
set bottom_nets {gate vdd clkb clk boost_on boostb pgate}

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

    lappend gates [dict get $device x] [dict get $device gate] $gate

    # the unused upper gate contact is below the metal1 minimum area on its own
    set upper [expr {2 * $y - [dict get $device gate]}]
    draw_box metal1 [expr {[dict get $device x] - 0.145}] [expr {$upper - 0.13}] [expr {[dict get $device x] + 0.145}] [expr {$upper + 0.19}]
    set x [expr {[dict get $device right] + $gap}]
}
set rowend [expr {$x - $gap}]

# substrate ties of the nmos rings
set last [dict get $devices m11b]
draw_box locali 0.0 -0.085 [dict get $last right] 0.085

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

foreach {x y net} $drops {
    set side [expr {$net eq "gate" ? "bottom" : "top"}]
    drop_to_track $x $y $track($net,$side) via1
    lappend reach($net,$side) $x
}
foreach {x y net} $gates {
    draw_wire metal1 0.26 $x $y $x $track($net,bottom)
    draw_via via1 $x $track($net,bottom)
    draw_via via2 $x $track($net,bottom)
    lappend reach($net,bottom) $x
}

# battery capacitor above the tracks, over m11 and m8
set c3x [dict get [dict get $devices m11b] x]
set c3y [expr {$channeltop + 3.5 + 7.0}]
set pad [draw_mim $c3x $c3y 14 s 0.9]
drop_to_track $c3x $pad $track(cbot,top)
lappend reach(cbot,top) $c3x
set strap [dict get [dict get $devices m11a] x]
set island [bring_out_top $strap $c3y 14 s]
drop_to_track $strap $island $track(ctop,top)
lappend reach(ctop,top) $strap

# clock doubler capacitors below the gate tracks
foreach {cap top bottom under} {c1 boost_on clk m12a c2 boostb clkb m5} {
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
foreach net {vdd boost_on boostb} {
    draw_wire metal2 0.2 $x $track($net,top) $x $track($net,bottom)
    draw_via via2 $x $track($net,top)
    draw_via via2 $x $track($net,bottom)
    lappend reach($net,top) $x
    lappend reach($net,bottom) $x
    set x [expr {$x - $pitch}]
}
foreach {net side} {vdd bottom vss top in top clk bottom clkb bottom} {
    draw_wire metal2 0.2 $x $track($net,$side) $x $cellbottom
    draw_via via2 $x $track($net,$side)
    lappend reach($net,$side) $x
    set port($net) $x
    set x [expr {$x - $pitch}]
}
set x [expr {$rowend + 1.2}]
set x [expr {$x + $pitch}]
foreach net {pgate} {
    draw_wire metal2 0.2 $x $track($net,top) $x $track($net,bottom)
    draw_via via2 $x $track($net,top)
    draw_via via2 $x $track($net,bottom)
    lappend reach($net,top) $x
    lappend reach($net,bottom) $x
    set x [expr {$x + $pitch}]
}
set cellright $x
lappend reach(out,top) $cellright

foreach name [array names reach] {
    lassign [split $name ,] net side
    set xs [lsort -real $reach($name)]
    draw_wire metal3 0.4 [expr {[lindex $xs 0] - 0.2}] $track($net,$side) [expr {[lindex $xs end] + 0.2}] $track($net,$side)
}

save boot_switch
select top cell
lassign [box values] bootleft bootbottom bootright boottop
foreach var {bootleft bootbottom bootright boottop} {
    set $var [expr {[set $var] * 0.005}]
}

# sampling core: 2 x 4 common-centroid array (rows ABBA and BAAB, A on the p side)
# inside a ring of dummies tied to vss, bootstraps mirrored on either side
load sh_core
select top cell
erase *

set unit 15.66
set half [expr {$unit / 2.0}]
set pitch_x [expr {$unit + 2.0}]
set row1 [expr {$half + 2.0}]
set channel 4.6
set ring_y [expr {$row1 + $unit + $channel}]
set ring_x [expr {1.5 * $pitch_x + $unit + 4.0}]
set gap_x [expr {1.5 * $pitch_x + $half + 2.0}]
set near 1.3
set far 2.1

# units and their bottom-plate pads: row 1 reaches up, row 2 down, far pads on the far track
foreach {column row net length} {
    1 1 p far  2 1 n near  3 1 n near  4 1 p far
    1 2 n far  2 2 p near  3 2 p near  4 2 n far
} {
    set x [expr {($column - 2.5) * $pitch_x}]
    set y [expr {$row == 1 ? $row1 : -$row1}]
    draw_mim $x $y $unit [expr {$row == 1 ? "n" : "s"}] [set $length]
}

# dummies
set columns [list -$ring_x [expr {-1.5 * $pitch_x}] [expr {-0.5 * $pitch_x}] [expr {0.5 * $pitch_x}] [expr {1.5 * $pitch_x}] $ring_x]
foreach y [list $ring_y $row1 -$row1 -$ring_y] {
    foreach x $columns {
        if {abs($y) == $ring_y || abs($x) == $ring_x} {
            draw_mim $x $y $unit [expr {$y > 0 ? "n" : "s"}] $near
        }
    }
}

# dummy ring joined on metal3 and metal4
foreach y [list $ring_y -$ring_y] {
    foreach layer {metal3 metal4} {
        draw_wire $layer 2.0 -$ring_x $y $ring_x $y
    }
}
foreach x [list -$ring_x $ring_x] {
    foreach layer {metal3 metal4} {
        draw_wire $layer 7.0 $x -$ring_y $x $ring_y
    }
}
set tie_x [expr {-$ring_x + 2.5}]
set tie_y [expr {-$ring_y + $half + $channel / 2.0}]
draw_via via3 $tie_x $tie_y
draw_via via2 $tie_x $tie_y

# bottom plates on metal2: the p side leaves on the left, the n side on the right
set track_near [expr {$row1 + $half + $near - 0.3}]
set track_far [expr {$row1 + $half + $far - 0.3}]
draw_wire metal2 0.4 -$gap_x $track_far [expr {1.5 * $pitch_x}] $track_far
draw_wire metal2 0.4 [expr {-0.5 * $pitch_x}] $track_near $gap_x $track_near
draw_wire metal2 0.4 [expr {-1.5 * $pitch_x}] -$track_far $gap_x -$track_far
draw_wire metal2 0.4 -$gap_x -$track_near [expr {0.5 * $pitch_x}] -$track_near
draw_wire metal2 0.4 -$gap_x $track_far -$gap_x -$track_near
draw_wire metal2 0.4 $gap_x $track_near $gap_x -$track_far
set exit_x [expr {$ring_x + $half + 3.0}]
draw_wire metal2 0.4 -$exit_x 0 -$gap_x 0
draw_wire metal2 0.4 $gap_x 0 $exit_x 0

# summing nodes on metal4, each the other turned through 180 degrees
set line_y [expr {$row1 + $half + 3.4}]
foreach sign {1 -1} {
    set x1 [expr {-$sign * $gap_x}]
    set xa [expr {-$sign * 1.5 * $pitch_x}]
    set xb [expr {$sign * 1.5 * $pitch_x}]
    set y [expr {$sign * $line_y}]
    draw_wire metal4 1.0 $x1 $y $xb $y
    foreach x [list $xa $xb] {
        draw_wire metal4 1.0 $x $y $x [expr {$sign * ($row1 + $half - 0.5)}]
    }
    draw_wire metal4 1.0 $x1 $y $x1 [expr {-$sign * 1.0}]
    draw_wire metal4 1.0 $x1 [expr {-$sign * 1.0}] [expr {$sign * 0.5 * $pitch_x}] [expr {-$sign * 1.0}]
    foreach x [list [expr {-0.5 * $pitch_x}] [expr {0.5 * $pitch_x}]] {
        draw_wire metal4 1.0 $x [expr {-$sign * 1.0}] $x [expr {-$sign * 2.5}]
    }
}

# bootstraps: the n side is the p side mirrored
set bus_y [expr {-$ring_y - $half - $near - 2.0}]
set boot_gap 6.0
set left_edge [expr {-$exit_x - $boot_gap - ($bootright - $bootleft)}]
set right_edge [expr {$exit_x + $boot_gap}]
set lift [expr {$bus_y + 1.0 - $bootbottom}]
box ${left_edge}um [on_grid [expr {$bus_y + 1.0}]]um ${left_edge}um [on_grid [expr {$bus_y + 1.0}]]um
getcell boot_switch
box ${right_edge}um [on_grid [expr {$bus_y + 1.0}]]um ${right_edge}um [on_grid [expr {$bus_y + 1.0}]]um
getcell boot_switch
sideways

proc boot_x {side x} {
    global left_edge right_edge bootleft bootright
    if {$side eq "p"} {
        return [expr {$left_edge + $x - $bootleft}]
    }
    return [expr {$right_edge + $bootright - $x}]
}

# outputs to the bottom plates
set out_y [expr {$track(out,top) + $lift}]
foreach {side sign} {p -1 n 1} {
    set edge [boot_x $side [expr {$bootright - 0.5}]]
    set turn [expr {$sign * ($exit_x + $boot_gap / 2.0)}]
    draw_wire metal3 0.4 $edge $out_y $turn $out_y
    draw_via via2 $turn $out_y
    draw_wire metal2 0.4 $turn $out_y $turn 0
    draw_wire metal2 0.4 $turn 0 [expr {$sign * $exit_x}] 0
}

# supply and clock buses under the core
set index 0
foreach net {vss vdd clk clkb} {
    set y [expr {$bus_y - $index * 0.8}]
    set bus($net) $y
    draw_wire metal3 0.4 [boot_x p [expr {$bootleft - 0.5}]] $y [boot_x n [expr {$bootleft - 0.5}]] $y
    foreach side {p n} {
        set x [boot_x $side $port($net)]
        draw_wire metal2 0.2 $x [expr {$bus_y + 1.0}] $x $y
        draw_via via2 $x $y
    }
    incr index
}
draw_wire metal2 0.4 $tie_x $tie_y $tie_x $bus(vss)
draw_via via2 $tie_x $bus(vss)

# ports
proc pin {name layer x y} {
    draw_box $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
    port make
}
set left_end [expr {[boot_x p [expr {$bootleft - 0.5}]] + 0.2}]
pin vdd metal3 $left_end $bus(vdd)
pin vss metal3 $left_end $bus(vss)
foreach {name side} {vinp p vinn n} {
    set x [boot_x $side $port(in)]
    draw_wire metal2 0.4 $x [expr {$bus_y + 1.0}] $x [expr {$bus_y + 2.0}]
    pin $name metal2 $x [expr {$bus_y + 1.5}]
}
pin p1 metal3 $left_end $bus(clk)
pin p1b metal3 $left_end $bus(clkb)
pin topp metal4 0 $line_y
pin topn metal4 0 -$line_y
pin botp metal2 [expr {-$exit_x + 0.3}] 0
pin botn metal2 [expr {$exit_x - 0.3}] 0

save sh_core
gds write sh_core.gds
