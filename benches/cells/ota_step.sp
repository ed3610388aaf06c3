* ota hold step, 0.6 v differential
.include corner.inc
.param vcm=0.9 step=0.3

.include ../../build/xschem/ota.spice
.include ../../build/xschem/bias.spice

vdd vdd 0 {vsup}
vcm vcm 0 {vcm}
xbias vdd 0 nbias vbcm ncas pcas vr vrb bias
xota vdd 0 sumn sump outp outn cmr nbias 0 ncas pcas vdd vcm ota

* sample caps, summing-node parasitics, load
xcsp sump botp sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1
xcsn sumn botn sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1
cpp sump 0 0.3p
cpn sumn 0 0.3p
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1
xcsensp cmr outp sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1 m=1
xcsensn cmr outn sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1 m=1

* bench switches: track until 0.5 ns, flip at 1 ns
vtrack track 0 pwl(0 1 0.5n 1 0.6n 0)
vflip flip 0 pwl(0 0 1n 0 1.1n 1)
.model swon sw vt=0.5 vh=0 ron=500 roff=1e12
.model swoff sw vt=0.5 vh=0 ron=100 roff=1e12
vinp inp 0 {vcm+step}
vinn inn 0 {vcm-step}
s1p botp inp track 0 swoff
s1n botn inn track 0 swoff
s2p sump vr track 0 swoff
s2n sumn vr track 0 swoff
s3 outp outn track 0 swoff
s4p botp outp flip 0 swon
s4n botn outn flip 0 swon

* dc paths, bench only
rdcp sump vr 1g
rdcn sumn vr 1g
ecm ecm 0 vol='(v(outp)+v(outn))/2 - v(vcm) + v(vbcm)'
rdcc cmr ecm 1g

.control
tran 0.1n 200n
let vd = v(outp)-v(outn)
meas tran vfinal find vd at=195n
let err = abs(vd - vfinal)
meas tran t50 when vd=0.3 rise=1
meas tran t90 when vd=0.54 rise=1
meas tran tset when err=0.6m fall=last
meas tran ocm find v(outp) at=195n
let settle_ns = (tset - 1n)*1e9
let slew50_ns = (t50 - 1n)*1e9
let t90_ns = (t90 - 1n)*1e9
echo "step vfinal $&vfinal t50_ns $&slew50_ns t90_ns $&t90_ns settle_ns $&settle_ns"
.endc
.end
