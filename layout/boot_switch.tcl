# input bootstrap, Abo-Gray, drawn by draw_bootstrap
source [file join [file dirname [info script]] bootstrap.tcl]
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
    m6   nfet 0.6  0.15 in       cbot     clk      0
    m9   nfet 1.5  0.15 in       cbot     gate     0
    m7a  nfet 5    0.15 gate     gdis     vdd      0
    m7b  nfet 5    0.15 gate     gdis     vdd      0
    m11a nfet 7    0.15 out      in       gate     0
    m11b nfet 7    0.15 in       out      gate     0
    m5   nfet 4    0.15 cbot     pgate    clk      0
    m13  nfet 0.42 0.5  pgate    cbot     gate     0
    m8   pfet 5    0.15 gate     ctop     pgate    1
    m4   pfet 1    0.15 pgate    ctop     gate     1
    m14  pfet 4    0.15 gdis     vdd      clkb     1
}

# C3 over m11 and m13, the output run out to the inner end for the capacitor it feeds;
# pgate's devices side by side next to M8
draw_bootstrap $fingers {pgate cbot vss in out ctop vdd gdis} {gate vdd boostb clkb clk boost_on} \
    {14 m11b m11a} {vdd bottom vss top in top clk bottom clkb bottom} {out top}

save boot_switch
