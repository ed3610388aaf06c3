# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/flip_switches.tcl
# writes build/layout/flip_switches.gds; coordinates are in um on the 5 nm grid

set layout_dir [file normalize [file dirname [info script]]]
source [file join $layout_dir devices.tcl]
source [file join $layout_dir gate_booster.tcl]

# subcells are saved in a folder of their own, where the core's build can't load them
file mkdir build/layout/flip_switches
cd build/layout/flip_switches

proc cell_box {cell} {
    load $cell
    select top cell
    return [lmap value [box values] {expr {$value * 0.005}}]
}

source [file join $layout_dir boot_switch.tcl]
array set flip_port [array get port]
array set flip_track [array get track]
array set flip_span [array get span]
lassign [cell_box boot_switch] flipleft flipbottom flipright fliptop

foreach {line width} {reset 15 short 13} {
    set booster($line) [draw_gate_booster $width]
    array set booster_port [array get port]
    set booster_gate $track(gate,bottom)
    set booster_exit [lindex $span(gate,bottom) 1]
    set booster($line,box) [cell_box $booster($line)]
}

load flip_switches
select top cell
erase *

proc place {cell name x y flips} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    foreach flip $flips {
        $flip
    }
    identify $name
}

proc tag {name layer x y} {
    draw_box $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
}

# boosters above with their gate lines facing in and the shared devices between them, the
# bus channel below them, and the flip switches upside down at the bottom with their outer
# ends facing in, so that their outputs meet the output short on the axis
lassign $booster(reset,box) boosterleft boosterbottom boosterright
set flip_width [expr {$flipright - $flipleft}]
set booster_width [expr {$boosterright - $boosterleft}]
set half_a 3.0
set half_b [expr {$half_a + $flip_width - $booster_width}]
set pitch 0.8
set index 0
foreach net {p1e p1eb vdd vss p2 p2b out} {
    set bus($net) [expr {$boosterbottom - 1.0 - $index * $pitch}]
    incr index
}
set row_a [expr {$bus(out) - 1.0}]

place $booster(reset) xreset [expr {-$half_b - $booster_width}] $boosterbottom {}
place $booster(short) xshort $half_b $boosterbottom sideways
set flip_bottom [expr {$row_a - ($fliptop - $flipbottom)}]
place boot_switch xflipp [expr {-$half_a - $flip_width}] $flip_bottom {sideways upsidedown}
place boot_switch xflipn $half_a $flip_bottom upsidedown

# sign -1 is the p side, on the left
proc booster_x {sign x} {
    global half_b boosterleft boosterright
    return [expr {$sign * ($half_b + $boosterright - $x)}]
}
proc flip_x {sign x} {
    global half_a flipleft
    return [expr {$sign * ($half_a + $x - $flipleft)}]
}
proc flip_y {y} {
    global row_a flipbottom
    return [expr {$row_a - ($y - $flipbottom)}]
}

# summing-node resets and output short, mirrored about the axis
# name width left right line, from left to right
set fingers {
    mtoppa 5 topp vr   reset
    mtoppb 5 vr   topp reset
    mshort 6 outp outn short
    mtopnb 5 topn vr   reset
    mtopna 5 vr   topn reset
}
# an nfet_01v8 finger of 0.15 um with its guard ring is 2.11 um wide, from 0.265 um left of
# where it is placed; the space either side of the short holds a substrate tie
set finger_width 2.11
set finger_offset 0.265
set spaces {1.24 1.6 1.6 1.24 0}
set x [expr {-(5 * $finger_width + [tcl::mathop::+ {*}$spaces]) / 2.0}]
set index 0
set rowtop 0.0
foreach {name width left right line} $fingers {
    set device [place_finger $name nfet $width 0.15 [expr {$x + $finger_offset}]]
    lassign [box values] x1 y1 x2 y2
    if {abs(($x2 - $x1) * 0.005 - $finger_width) > 0.001 || abs($x1 * 0.005 - $x) > 0.001} {
        error "the kit's finger is no longer $finger_width um wide from its origin"
    }
    dict set devices $name $device
    set y [dict get $device y]
    set rowtop [expr {max($rowtop, [dict get $device top])}]
    foreach {net column strap} [list $left drain [expr {[dict get $device left] - 0.5}] \
                                    $right source [expr {[dict get $device right] + 0.5}]] {
        draw_wire metal1 0.26 [dict get $device $column] $y $strap $y
        draw_via via1 $strap $y
        lappend straps $net $strap $y
    }
    set upper [expr {2 * $y - [dict get $device gate]}]
    draw_box metal1 [expr {[dict get $device x] - 0.145}] [expr {$upper - 0.13}] [expr {[dict get $device x] + 0.145}] [expr {$upper + 0.19}]
    lappend gates $line [dict get $device x] [dict get $device gate]
    set x [expr {$x + $finger_width + [lindex $spaces $index]}]
    incr index
}
set first [dict get $devices mtoppa]
set last [dict get $devices mtopna]
draw_box locali [expr {[dict get $first left] - 0.18}] -0.085 [expr {[dict get $last right] + 0.18}] 0.085

# gate lines: the short's on the booster's own track, the resets' one below it
set gate_track(short) $booster_gate
set gate_track(reset) [expr {$booster_gate - $pitch}]
foreach {line x y} $gates {
    draw_wire metal1 0.26 $x $y $x $gate_track($line)
    draw_via via1 $x $gate_track($line)
    draw_via via2 $x $gate_track($line)
    lappend reach($line) $x
}
set jog [expr {-$half_b + 0.8}]
draw_wire metal3 0.4 [booster_x -1 $booster_exit] $booster_gate [expr {$jog + 0.2}] $booster_gate
draw_via via2 $jog $booster_gate
draw_wire metal2 0.2 $jog $booster_gate $jog $gate_track(reset)
draw_via via2 $jog $gate_track(reset)
lappend reach(reset) $jog
lappend reach(short) [booster_x 1 $booster_exit]
foreach line {reset short} {
    set xs [lsort -real $reach($line)]
    draw_wire metal3 0.4 [expr {[lindex $xs 0] - 0.2}] $gate_track($line) [expr {[lindex $xs end] + 0.2}] $gate_track($line)
}
tag reset_gate metal3 [expr {$jog + 1.0}] $gate_track(reset)
tag short_gate metal3 [expr {$half_b - 1.0}] $gate_track(short)

# summing nodes and vr above the row; the output short drops to the channel
set top_track(vr) [expr {$rowtop + 1.2}]
set top_track(topp) [expr {$rowtop + 2.0}]
set top_track(topn) $top_track(topp)
foreach {net x y} $straps {
    if {$net in {outp outn}} {
        draw_wire metal2 0.2 $x $y $x $bus(out)
        draw_via via2 $x $bus(out)
        lappend bus_reach($net) $x
    } else {
        draw_wire metal2 0.2 $x $y $x $top_track($net)
        draw_via via2 $x $top_track($net)
        lappend top_reach($net) $x
    }
}
foreach net {vr topp topn} {
    set xs [lsort -real $top_reach($net)]
    draw_wire metal3 0.4 [expr {[lindex $xs 0] - 0.2}] $top_track($net) [expr {[lindex $xs end] + 0.2}] $top_track($net)
}
pin vr metal3 0 $top_track(vr)
foreach net {topp topn} {
    pin $net metal3 [expr {([lindex $top_reach($net) 0] + [lindex $top_reach($net) end]) / 2.0}] $top_track($net)
}

# substrate ties either side of the short, down to vss
foreach sign {-1 1} {
    set tie [expr {$sign * (0.5 * $finger_width + 0.9)}]
    draw_via mcon $tie 0
    draw_via via1 $tie 0
    draw_wire metal2 0.2 $tie 0 $tie $bus(vss)
    draw_via via2 $tie $bus(vss)
    lappend bus_reach(vss) $tie
}

# port drops into the channel: the boosters' from above at the outer ends, the flip
# switches' from below at the axis
foreach {net channel} {vdd vdd vss vss clk p1e clkb p1eb} {
    foreach sign {-1 1} {
        set x [booster_x $sign $booster_port($net)]
        draw_wire metal2 0.2 $x $boosterbottom $x $bus($channel)
        draw_via via2 $x $bus($channel)
        lappend bus_reach($channel) $x
    }
}
foreach {sign net} {-1 vrb 1 vcm} {
    set x [booster_x $sign $booster_port(ref)]
    draw_wire metal2 0.2 $x $boosterbottom $x [expr {$boosterbottom - 0.6}]
    pin $net metal2 $x [expr {$boosterbottom - 0.3}]
}
foreach {net channel} {vdd vdd vss vss clk p2 clkb p2b} {
    foreach sign {-1 1} {
        set x [flip_x $sign $flip_port($net)]
        draw_wire metal2 0.2 $x $row_a $x $bus($channel)
        draw_via via2 $x $bus($channel)
        lappend bus_reach($channel) $x
    }
}
foreach {sign net} {-1 outp 1 outn} {
    set x [flip_x $sign $flip_port(in)]
    draw_wire metal2 0.2 $x $row_a $x $bus(out)
    draw_via via2 $x $bus(out)
    lappend bus_reach($net) $x
}
foreach net {p1e p1eb vdd vss p2 p2b outp outn} {
    set channel [expr {$net in {outp outn} ? "out" : $net}]
    set xs [lsort -real $bus_reach($net)]
    draw_wire metal3 0.4 [expr {[lindex $xs 0] - 0.2}] $bus($channel) [expr {[lindex $xs end] + 0.2}] $bus($channel)
    if {$net in {outp outn}} {
        pin $net metal3 [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] $bus($channel)
    } else {
        pin $net metal3 [lindex $xs 0] $bus($channel)
    }
}

# bottom plates at the outer edges, and the flip switches' gate nets
set out_y [flip_y $flip_track(out,top)]
set exit [lindex $flip_span(out,top) 1]
pin botp metal3 [flip_x -1 $exit] $out_y
pin botn metal3 [flip_x 1 $exit] $out_y
lassign $flip_span(gate,bottom) from to
set middle [expr {($from + $to) / 2.0}]
tag xflipp_gate metal3 [flip_x -1 $middle] [flip_y $flip_track(gate,bottom)]
tag xflipn_gate metal3 [flip_x 1 $middle] [flip_y $flip_track(gate,bottom)]

save flip_switches
gds write ../flip_switches.gds
