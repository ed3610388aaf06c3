# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl
# writes build/layout/ota.gds; coordinates are in um on the 5 nm grid

set layout_dir [file normalize [file dirname [info script]]]
source [file join $layout_dir devices.tcl]
source [file join $layout_dir gate_booster.tcl]

file mkdir build/layout
cd build/layout

# saved copies would bring back instances of generated cells that are not on disk
file delete -force ota.mag gate_booster_10p5.mag

# booster of the first-stage reset, kept with its ports, gate track and box before the arrays are reused
set booster [draw_gate_booster 10.5]
array set booster_port [array get port]
set booster_gate $track(gate,bottom)
set booster_exit [lindex $span(gate,bottom) 1]
load $booster
select top cell
lassign [lmap value [box values] {expr {$value * 0.005}}] boosterleft boosterbottom boosterright boostertop
array unset track
array unset port
array unset span

load ota
select top cell
erase *

# span of one finger's ring, from a copy drawn far away and deleted
proc ring_span {kind width length} {
    global spans
    set key $kind,$width,$length
    if {![info exists spans($key)]} {
        set name scratch[array size spans]
        set device [place_finger $name $kind $width $length 1000.085 0 -1000]
        set spans($key) [expr {[dict get $device right] - [dict get $device left]}]
        select cell x$name
        delete
    }
    return $spans($key)
}

# a row of single fingers, each in its own ring, centred on x = 0
# a finger is: label kind width length drain source gate tie; a track named NET+ is a second track of
# NET that only the risers reach, a shield
proc draw_row {row y0 fingers top_nets bottom_nets} {
    global track reach rows twist
    set total 0.0
    set previous ""
    foreach {label kind width length drain source gate tie} $fingers {
        if {$previous ne ""} {
            set total [expr {$total + $gap}]
        }
        set gap [expr {$kind eq "pfet" ? 2.0 : 1.6}]
        set total [expr {$total + [ring_span $kind $width $length]}]
        set previous $kind
    }
    set x [on_grid [expr {-$total / 2.0}]]
    set rowtop $y0
    set drops {}
    set gates {}
    foreach {label kind width length drain source gate tie} $fingers {
        set gap [expr {$kind eq "pfet" ? 2.0 : 1.6}]
        set device [place_finger $label $kind $width $length [expr {$x + 0.085}] $tie $y0]
        set y [dict get $device y]
        set rowtop [expr {max($rowtop, [dict get $device top])}]

        set strap [expr {[dict get $device left] - 0.5}]
        draw_wire metal1 0.26 [dict get $device drain] $y $strap $y
        lappend drops $strap $y $drain
        set strap [expr {[dict get $device right] + 0.5}]
        draw_wire metal1 0.26 [dict get $device source] $y $strap $y
        lappend drops $strap $y $source
        lappend gates [dict get $device x] [dict get $device gate] $gate

        # a ring tied on its top side drops from there to the row's own vss track; the via sits 0.05 above
        # the ring's middle to keep clear of the upper gate contact
        if {$tie eq "top"} {
            lappend drops [dict get $device x] [expr {[dict get $device top] - 0.035}] vss
        }

        # the unused upper gate contact is below the metal1 minimum area on its own
        set upper [expr {2 * $y - [dict get $device gate]}]
        draw_box metal1 [expr {[dict get $device x] - 0.145}] [expr {$upper - 0.13}] [expr {[dict get $device x] + 0.145}] [expr {$upper + 0.19}]
        set x [expr {[dict get $device right] + $gap}]
    }
    set right [expr {$x - $gap}]
    set left [on_grid [expr {-$total / 2.0}]]

    # nmos rings share the substrate; pmos rings are wells of their own
    if {[lindex $fingers 1] eq "nfet"} {
        draw_box locali $left [expr {$y0 - 0.085}] $right [expr {$y0 + 0.085}]
    }

    set index 0
    foreach net $top_nets {
        set track($row,$net,top) [expr {$rowtop + 1.2 + $index * 0.8}]
        if {[string index $net end] eq "+"} {
            set reach($row,$net,top) {}
        }
        incr index
    }
    set index 0
    foreach net $bottom_nets {
        set track($row,$net,bottom) [expr {$y0 - 1.2 - $index * 0.8}]
        if {[string index $net end] eq "+"} {
            set reach($row,$net,bottom) {}
        }
        incr index
    }
    foreach {x y net} $drops {
        drop_to_track $x $y $track($row,$net,top) via1
        lappend reach($row,$net,top) $x
    }
    # two gate nets that change tracks at x = 0, their right halves named net:r
    if {[dict exists $twist $row]} {
        lassign [dict get $twist $row] first second
        set track($row,$first:r,bottom) $track($row,$second,bottom)
        set track($row,$second:r,bottom) $track($row,$first,bottom)
    }
    foreach {x y net} $gates {
        if {[dict exists $twist $row] && $x > 0 && $net in [dict get $twist $row]} {
            set net $net:r
        }
        draw_wire metal1 0.26 $x $y $x $track($row,$net,bottom)
        draw_via via1 $x $track($row,$net,bottom)
        draw_via via2 $x $track($row,$net,bottom)
        lappend reach($row,$net,bottom) $x
    }
    lappend rows [list $row $y0 $rowtop $left $right [llength $top_nets] [llength $bottom_nets]]
    return [list $rowtop $left $right]
}

# the right half of a row is the left half turned through 180 degrees with the devices exchanged,
# so both devices share one centroid; with 11 fingers each a centre dummy makes that exact
proc centroid_row {left {centre {}}} {
    set right {}
    foreach unit [lreverse $left] {
        lappend right [expr {$unit eq "a" ? "b" : "a"}]
    }
    return [concat $left $centre $right]
}

proc fingers {prefix pattern devices} {
    set result {}
    set count 0
    foreach unit $pattern {
        lappend result ${prefix}_[incr count] {*}[dict get $devices $unit]
    }
    return $result
}

# rows from vss up: sinks, tail, its cascode, input pair, load cascodes, loads, second stage
set pair_units {a b b a a b b a a b b}
set twenty_units {a b b a a b b a a b}

set nsink {nfet 1 1.5}
set sinks [dict create a [list {*}$nsink outp vss cmfb 1] b [list {*}$nsink outn vss cmfb 1] d [list {*}$nsink vss vss vss 1]]
set npair {nfet 14 0.9}
set pair [dict create a [list {*}$npair x1n sp inp top] b [list {*}$npair x1p sp inn top] d [list {*}$npair vss vss vss 1]]
set pload {pfet 14 0.25}
set cascodes [dict create a [list {*}$pload x1n an pcas 1] b [list {*}$pload x1p ap pcas 1] d [list {*}$pload vdd vdd vdd 1]]
set loads [dict create a [list {*}$pload an vdd ld 1] b [list {*}$pload ap vdd ld 1] d [list {*}$pload vdd vdd vdd 1]]
set seconds [dict create a [list {*}$pload outp vdd x1n 1] b [list {*}$pload outn vdd x1p 1] d [list {*}$pload vdd vdd vdd 1]]
set tails [dict create t {nfet 8 1 tail vss nbias 1} d {nfet 8 1 vss vss vss 1} r {nfet 4 0.15 x1n x1p reset_gate top}]
set tail_cascodes [dict create c {nfet 8 0.5 sp tail ncas top} d {nfet 8 0.5 vss vss vss 1}]

# sinks and second stage: two rows of 20, ABBA in one row and BAAB in the other (cross-coupled)
set sink_order [centroid_row $twenty_units]
set sink_cross [lmap unit $sink_order {expr {$unit eq "a" ? "b" : "a"}}]
set pair_order [concat d [centroid_row $pair_units d] d]

set rowdefs {}
# the two nets of a pair sit on neighbouring tracks, so the drops of each cross the same other tracks,
# between two tracks of one quiet net, so each has the same neighbours
lappend rowdefs sink1 [fingers s1 [concat d $sink_order d] $sinks] {vss outp outn vss+} {cmfb vss}
lappend rowdefs sink2 [fingers s2 [concat d $sink_cross d] $sinks] {vss outp outn vss+} {cmfb vss}
# tail halves either side of the reset switch
lappend rowdefs tail [fingers t [concat d [lrepeat 11 t] r [lrepeat 11 t] d] $tails] {tail vss x1n x1p vss+} {nbias vss reset_gate}
# tail cascode beside the tail, under the pair
lappend rowdefs cascode [fingers c [concat d [lrepeat 22 c] d] $tail_cascodes] {sp tail vss} {ncas vss}
# input pair: ABBAABBAABB, centre dummy, AABBAABBAAB, dummies at both ends
set pair_fingers [fingers p $pair_order $pair]
lappend rowdefs pair $pair_fingers {sp vss x1n x1p vss+} {inp inn vss}
# load cascodes and loads interdigitated in the pair's pattern, each unit over its pair unit
lappend rowdefs loadcas [fingers lc $pair_order $cascodes] {an x1n x1p ap vdd} {pcas vdd}
lappend rowdefs load [fingers l $pair_order $loads] {vdd an ap vdd+} {ld vdd}
lappend rowdefs second1 [fingers m1 [concat d $sink_order d] $seconds] {vdd outp outn vdd+} {vdd x1n x1p vdd+}
lappend rowdefs second2 [fingers m2 [concat d $sink_cross d] $seconds] {vdd outp outn vdd+} {vdd x1n x1p vdd+}

# the summing nodes change tracks under the centre dummy, so each has the same wire to either side
set twist [dict create pair {inp inn}]

set rows {}
set y0 0.0
foreach {row fingerlist top_nets bottom_nets} $rowdefs {
    set y0 [expr {$y0 + 1.2 + ([llength $bottom_nets] - 1) * 0.8}]
    lassign [draw_row $row $y0 $fingerlist $top_nets $bottom_nets] rowtop left right
    set y0 [expr {$rowtop + 1.2 + ([llength $top_nets] - 1) * 0.8 + 2.0}]
}


# risers on metal2 either side of the rows, the side's own nets outermost, next to the passives
set xmax 0.0
set ylow 1e9
set yhigh -1e9
foreach entry $rows {
    lassign $entry row y0 rowtop left right
    set xmax [expr {max($xmax, -$left, $right)}]
}
foreach name [array names track] {
    set ylow [expr {min($ylow, $track($name))}]
    set yhigh [expr {max($yhigh, $track($name))}]
}
set risers(-1) {vdd vss sp tail cmfb an outp ld x1n}
set risers(1) {vdd vss sp tail cmfb ap outn ld x1p}
foreach side {-1 1} {
    set index 0
    foreach net $risers($side) {
        set riser($side,$net) [on_grid [expr {$side * ($xmax + 2.0 + $index * 0.8)}]]
        set span($side,$net) {}
        incr index
    }
}
set outer [expr {$xmax + 2.0 + ([llength $risers(-1)] - 1) * 0.8}]

# reset booster under the sinks, inside the risers, its gate line on metal4 straight up to the tail
# row, where the reset switch sits in the middle
set booster_dx [on_grid [expr {-$xmax - 1.0 - $boosterleft}]]
set booster_dy [on_grid [expr {$ylow - 1.5 - $boostertop}]]
set line_x [expr {$booster_exit + $booster_dx + 1.0}]
box [expr {$boosterleft + $booster_dx}]um [expr {$boosterbottom + $booster_dy}]um \
    [expr {$boosterleft + $booster_dx}]um [expr {$boosterbottom + $booster_dy}]um
getcell $booster
identify xreset
set line_y [expr {$booster_gate + $booster_dy}]
draw_wire metal3 0.4 [expr {$booster_exit + $booster_dx - 0.2}] $line_y [expr {$line_x + 0.2}] $line_y
draw_via via3 $line_x $line_y
draw_wire metal4 0.3 $line_x $line_y $line_x $track(tail,reset_gate,bottom)
draw_via via3 $line_x $track(tail,reset_gate,bottom)
lappend reach(tail,reset_gate,bottom) $line_x

# the crossing's ends, drawn below with the tracks
lappend reach(pair,inp,bottom) -0.6
lappend reach(pair,inp:r,bottom) -0.6
lappend reach(pair,inn,bottom) -1.6
lappend reach(pair,inn:r,bottom) 0.6

# summing nodes and bias inputs end in pins at the row ends, each summing node on its own side
set pins {pair,inp,bottom {inp -1} pair,inn:r,bottom {inn 1} tail,nbias,bottom {nbias -1}
    cascode,ncas,bottom {ncas -1} loadcas,pcas,bottom {pcas -1}}
foreach name [array names reach] {
    lassign [split $name ,] row net side
    set net [string trimright $net +]
    set xs $reach($name)
    foreach end {-1 1} {
        if {[info exists riser($end,$net)]} {
            lappend xs $riser($end,$net)
            draw_via via2 $riser($end,$net) $track($name)
            lappend span($end,$net) $track($name)
        }
    }
    if {[dict exists $pins $name]} {
        lassign [dict get $pins $name] pin end
        set rowleft [lindex [lsearch -inline -index 0 $rows $row] 3]
        set pinx [expr {$end * (-$rowleft + 1.0)}]
        lappend xs $pinx
        set pinat($pin) [list $pinx $track($name)]
    }
    set xs [lsort -real $xs]
    # high-impedance nets on the narrowest metal3
    set width [expr {[string match {in[pn]*} $net] || [string match {x1[pn]*} $net] ? 0.3 : 0.4}]
    draw_wire metal3 $width [expr {[lindex $xs 0] - 0.2}] $track($name) [expr {[lindex $xs end] + 0.2}] $track($name)
}

# summing-node crossing: inp drops a track on metal2, inn climbs one over it on metal4
set near $track(pair,inp,bottom)
set far $track(pair,inn,bottom)
draw_via via2 -0.6 $near
draw_wire metal2 0.4 -0.6 $near -0.6 $far
draw_via via2 -0.6 $far
foreach {x y} [list -1.6 $far 0.6 $near] {
    draw_via via3 $x $y
}
draw_wire metal4 0.3 -1.6 $far -1.6 $near
draw_wire metal4 0.3 -1.75 $near 0.75 $near

# stubs to the risers cross where no track runs (inside a row, or above and below the channels),
# each at its own height, since a stacked via at one riser would touch a stub passing to another
proc free_y {side target {low -1e9} {high 1e9}} {
    global rows ylow yhigh claimed
    set bands [list [list [expr {$ylow - 40.0}] [expr {$ylow - 0.8}]] [list [expr {$yhigh + 0.8}] [expr {$yhigh + 40.0}]]]
    foreach entry $rows {
        lassign $entry row y0 rowtop
        lappend bands [list [expr {$y0 + 0.8}] [expr {$rowtop - 0.8}]]
    }
    set best ""
    foreach band $bands {
        lassign $band bandlow bandhigh
        set bandlow [expr {max($bandlow, $low)}]
        set bandhigh [expr {min($bandhigh, $high)}]
        for {set y $bandlow} {$y <= $bandhigh} {set y [expr {$y + 0.1}]} {
            set clear 1
            foreach other $claimed($side) {
                if {abs($other - $y) < 1.3} {
                    set clear 0
                    break
                }
            }
            if {$clear && ($best eq "" || abs($y - $target) < abs($best - $target))} {
                set best $y
            }
        }
    }
    if {$best eq ""} {
        error "no free height near $target between $low and $high"
    }
    set best [on_grid $best]
    lappend claimed($side) $best
    return $best
}
set claimed(-1) {}
set claimed(1) {}

# via2 and via3 stacked, on a metal3 pad above the minimum area
proc via_stack {x y} {
    draw_via via2 $x $y
    draw_via via3 $x $y
    draw_box metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# metal3 from a point to a riser, or metal4 with a stacked via down to it
proc to_riser {side net x y {layer metal3}} {
    global riser span
    set xr $riser($side,$net)
    draw_wire $layer 0.6 $x $y $xr $y
    if {$layer eq "metal4"} {
        via_stack $xr $y
    } else {
        draw_via via2 $xr $y
    }
    lappend span($side,$net) $y
}

# metal2 from a via1 on a resistor pad to a free height, then metal3 to the riser
proc pad_to_riser {side net x y {high 1e9} {low -1e9}} {
    set free [free_y $side $y $low $high]
    draw_via via1 $x $y
    draw_wire metal2 0.4 $x $y $x $free
    draw_via via2 $x $free
    to_riser $side $net $x $free
}

# a generated device centred on a point: drawn once far away to find its offset, then in place
proc place_centred {device name x y parameters} {
    box 2000um 2000um 2000um 2000um
    magic::gencell sky130::$device $name {*}$parameters
    lassign [box values] x1 y1 x2 y2
    set dx [expr {($x1 + $x2) * 0.0025 - 2000.0}]
    set dy [expr {($y1 + $y2) * 0.0025 - 2000.0}]
    select cell $name
    delete
    set x [on_grid [expr {$x - $dx}]]
    set y [on_grid [expr {$y - $dy}]]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$parameters
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
}

# mim unit without the pad of draw_mim: metal3 bottom plate, capm, contact, metal4 top plate
proc mim_unit {x y size} {
    set half [expr {$size / 2.0}]
    draw_box metal3 [expr {$x - $half - 0.2}] [expr {$y - $half - 0.2}] [expr {$x + $half + 0.2}] [expr {$y + $half + 0.2}]
    draw_box mimcap [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    draw_box mimcapcontact [expr {$x - $half + 0.2}] [expr {$y - $half + 0.2}] [expr {$x + $half - 0.2}] [expr {$y + $half - 0.2}]
    draw_box metal4 [expr {$x - $half + 0.1}] [expr {$y - $half + 0.1}] [expr {$x + $half - 0.1}] [expr {$y + $half - 0.1}]
}

# passives of one half, drawn for the left and mirrored for the right: output load at the bottom,
# Miller stack above it with Rz beside its middle, cm sense resistor and its bypass at the top
proc passives {side first zero out} {
    global outer claimed
    set column1 [expr {$outer + 2.5 + 6.5}]
    set column2 [expr {$outer + 2.5 + 13.0 + 3.0 + 15.2}]
    set cx [expr {$side * $column2}]

    # output load: top plate on the output, bottom plate on vss
    set cy 13.7
    mim_unit $cx $cy 27
    set edge [expr {$cx - $side * 13.4}]
    to_riser $side vss $edge [free_y $side [expr {$cy - 6.0}] [expr {$cy - 13.0}] [expr {$cy + 13.0}]]
    to_riser $side $out $cx [free_y $side [expr {$cy + 6.0}] [expr {$cy - 13.0}] [expr {$cy + 13.0}]] metal4

    # miller capacitor: four 30 um units on one bottom plate (output) under joined top plates
    set units {}
    set cy [expr {27.4 + 3.0 + 15.2}]
    for {set index 0} {$index < 4} {incr index} {
        mim_unit $cx $cy 30
        lappend units $cy
        set cy [expr {$cy + 32.4}]
    }
    set bottom [expr {[lindex $units 0] - 15.2}]
    set top [expr {[lindex $units end] + 15.2}]
    draw_box metal3 [expr {$cx - 15.2}] $bottom [expr {$cx + 15.2}] $top
    draw_wire metal4 4.0 $cx [lindex $units 0] $cx [lindex $units end]
    label_at $zero metal4 $cx [lindex $units 1]

    # rz beside the middle of the stack: upper end to the miller top plates, lower end to the first stage
    set rx [expr {$side * $column1}]
    set ry [expr {([lindex $units 1] + [lindex $units 2]) / 2.0}]
    lassign [place_centred sky130_fd_pr__res_high_po_5p73 x[string map {x r} $first]_rz $rx $ry {w 5.73 l 4.2 nx 1}] rx ry
    set upper [on_grid [expr {$ry + 3.1}]]
    lappend claimed($side) $upper
    draw_via via1 $rx $upper
    via_stack $rx $upper
    draw_wire metal4 1.0 $rx $upper $cx $upper
    pad_to_riser $side $first [expr {$rx - $side * 1.5}] [expr {$ry - 3.1}] [expr {$ry - 3.1}]

    set edge [expr {$cx - $side * 15.0}]
    to_riser $side $out $edge [free_y $side [expr {$bottom + 10.0}] [expr {$bottom + 1.0}] [expr {$top - 1.0}]]

    # cm sense resistor, 13 segments of 31 um in series, and its bypass
    set cy [expr {$top + 3.0 + 5.2}]
    set ry [expr {$cy + 5.2 - 18.4}]
    set rx [expr {$side * $column1}]
    lassign [place_centred sky130_fd_pr__res_high_po_0p35 x[string map {x r} $first]_cm $rx $ry {w 0.35 l 31 nx 13}] rx ry
    set pads {}
    for {set index 0} {$index < 13} {incr index} {
        lappend pads [expr {$rx + ($index - 6) * 0.83}]
    }
    # the first segment is the one nearest the risers; joins alternate top and bottom
    if {$side < 0} {
        set pads [lreverse $pads]
    }
    for {set index 0} {$index < 12} {incr index} {
        set y [expr {$index % 2 ? $ry - 16.5 : $ry + 16.5}]
        set a [lindex $pads $index]
        set b [lindex $pads [expr {$index + 1}]]
        draw_box metal1 [expr {min($a, $b) - 0.125}] [expr {$y - 0.5}] [expr {max($a, $b) + 0.125}] [expr {$y + 0.5}]
    }
    pad_to_riser $side $first [lindex $pads 0] [expr {$ry - 16.5}] [expr {$ry - 16.5}]
    pad_to_riser $side ld [lindex $pads end] [expr {$ry + 16.5}] 1e9 [expr {$ry + 16.5}]

    mim_unit $cx $cy 10
    set edge [expr {$cx - $side * 5.0}]
    to_riser $side ld $edge [free_y $side [expr {$cy - 2.0}] [expr {$cy - 4.9}] [expr {$cy + 4.9}]]
    to_riser $side $first $cx [free_y $side [expr {$cy + 2.0}] [expr {$cy - 4.5}] [expr {$cy + 4.5}]] metal4
}

proc label_at {name layer x y} {
    draw_box $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
}

# booster supplies on metal3 to the left risers, its clocks and vcm to pins under it
set booster_base [expr {$boosterbottom + $booster_dy}]
foreach {port net y} [list vdd vdd [expr {$booster_base - 1.2}] vss vss [expr {$booster_base - 2.2}] \
        clkb p1eb [expr {$booster_base - 3.0}] clk p1e [expr {$booster_base - 3.0}] ref vcm [expr {$booster_base - 3.0}]] {
    set x [expr {$booster_port($port) + $booster_dx}]
    draw_wire metal2 0.2 $x $booster_base $x $y
    if {$net in {vdd vss}} {
        draw_via via2 $x $y
        to_riser -1 $net $x $y
        lappend claimed(-1) $y
    } else {
        pin $net metal2 $x $y
    }
}

passives -1 x1n zp outp
passives 1 x1p zn outn

foreach name [array names span] {
    lassign [split $name ,] side net
    set ys [lsort -real $span($name)]
    if {[llength $ys] > 1} {
        draw_wire metal2 0.4 $riser($side,$net) [expr {[lindex $ys 0] - 0.2}] $riser($side,$net) [expr {[lindex $ys end] + 0.2}]
    }
}

# pins and the nets that testbenches probe
foreach {name side} {vdd -1 vss -1 cmfb -1 outp -1 outn 1} {
    set ys [lsort -real $span($side,$name)]
    pin $name metal2 $riser($side,$name) [lindex $ys end]
}
foreach name [array names pinat] {
    pin $name metal3 {*}$pinat($name)
}
foreach {name side} {x1n -1 x1p 1 ld -1 an -1 ap 1 sp -1 tail -1} {
    set ys [lsort -real $span($side,$name)]
    label_at $name metal2 $riser($side,$name) [lindex $ys 0]
}
label_at reset_gate metal4 $line_x [expr {($line_y + $track(tail,reset_gate,bottom)) / 2.0}]

save ota
gds write ota.gds
