klaxon-hold core: sample held on the capacitor pair, full-scale tone at bin 61 of 128, two periods skipped

.include ../spice/sh_core.spice
.include ../build/xschem/flip_switches.spice
.include ../build/xschem/bias.spice
.include phases.inc
.include supply.inc

.param period=200n p2width=96n
.param fin={61/128/period}

vinp vinps 0 sin(0.9 0.3 {fin})
vinn vinns 0 sin(0.9 -0.3 {fin})
rinp vinps vinp 100
rinn vinns vinn 100

xcore vdd 0 vinp vinn p1 p1b topp topn botp botn sh_core

* next stage: summing-node reset and flip switches, p2 held low so the flips stay open,
* with vr and the reset booster's reference from the bias cell
xflip vdd 0 0 vdd p1e p1eb vcm vcm vcm botp botn topp topn vr vrb flip_switches
xbias vdd 0 nbias vbcm ncas pcas vr vrb bias

* ota input pair, 98/0.9 in 7 fingers per side, on its 140 uA tail
xinp firstn topp tail 0 sky130_fd_pr__nfet_01v8 L=0.9 W=98 nf=7 ad=16.24 as=16.24 pd=114.32 ps=114.32 nrd=0.003 nrs=0.003
xinn firstp topn tail 0 sky130_fd_pr__nfet_01v8 L=0.9 W=98 nf=7 ad=16.24 as=16.24 pd=114.32 ps=114.32 nrd=0.003 nrs=0.003
itail tail 0 140u
vfirstn firstn 0 0.7
vfirstp firstp 0 0.7

* held sample across each capacitor, observed only
bheldp voutp 0 v = v(botp) - v(topp)
bheldn voutn 0 v = v(botn) - v(topn)

.ic v(topp)=1.05 v(topn)=1.05 v(botp)=0.9 v(botn)=0.9

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(voutp) v(voutn) v(p2)
tran 0.5n 26u 400n 1n
wrdata sfdr.txt v(voutp) v(voutn) v(p2)
.endc

.end
