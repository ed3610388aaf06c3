# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sh_core.tcl
# writes build/layout/sh_core.gds; coordinates are in um on the 5 nm grid

set layout_dir [file normalize [file dirname [info script]]]
source [file join $layout_dir devices.tcl]

file mkdir build/layout
cd build/layout

source [file join $layout_dir boot_switch.tcl]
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
