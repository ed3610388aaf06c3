known hold record: four 5 MS/s periods, then a hold to 2 us whose output common mode ends 20 mV below vcm

vp2u p2u 0 pulse(0 1 100n 1n 1n 96n 200n)
vp1eu p1eu 0 pulse(0 1 0 1n 1n 94n 200n)
bp2 p2 0 v = 1.8 * (time < 950n ? v(p2u) : 1)
bp1e p1e 0 v = 1.8 * v(p1eu) * (time < 950n)
vvinp vinp 0 1.2
vvinn vinn 0 0.6
vvcm vcm 0 0.9

* common mode falling 4 mV/us through the long hold, the sample held in every hold
bcm cm 0 v = time < 900n ? 0 : -0.020 - 4000 * (time - 2u)
bvoutp voutp 0 v = v(vcm) + v(cm) + 0.3 * v(p2) / 1.8
bvoutn voutn 0 v = v(vcm) + v(cm) - 0.3 * v(p2) / 1.8

* the cmfb node 30 mV above vbcm in track, stepping down 25 mV at the start of the long hold
.subckt node
bcmfb cmfb 0 v = time < 900n ? 1.03 : 1.005
.ends
xdut node

.control
tran 5n 2u 0 10n
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata hold_cm.txt v(voutp) v(voutn) v(vinp) v(vinn) v(vcm) v(p2) v(p1e) v(xdut.cmfb)
.endc
.end
