# gate booster, the bootstrap driver without its switch, one cell for each battery size
source [file join [file dirname [info script]] bootstrap.tcl]

# draws gate_booster_WIDTH (a point in the width becomes p) with C3 WIDTH um a side
proc draw_gate_booster {width} {
    upvar 1 track track port port span span
    set cell gate_booster_[string map {. p} $width]
    load $cell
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
        m12d nfet 4    0.15 cbot     vss      clkb     1
        m10  nfet 1.5  0.15 gdis     vss      clkb     1
        m6   nfet 1    0.15 ref      cbot     clk      0
        m9   nfet 1.5  0.15 ref      cbot     gate     0
        m7a  nfet 3    0.15 gate     gdis     vdd      0
        m7b  nfet 3    0.15 gdis     gate     vdd      0
        m5   nfet 4    0.15 cbot     pgate    clk      0
        m13  nfet 0.42 0.5  pgate    cbot     gate     0
        m8   pfet 5    0.15 gate     ctop     pgate    1
        m4   pfet 1    0.15 pgate    ctop     gate     1
    }

    # C3 over m7 and m5, the gate line run out to the inner end; pgate's devices side by side
    # next to M8
    draw_bootstrap $fingers {pgate cbot vss ref ctop vdd gdis} {gate vdd boostb clkb clk boost_on} \
        [list $width m7b m7a] {vdd bottom vss top ref top clk bottom clkb bottom} {gate bottom}
    save $cell
    return $cell
}
