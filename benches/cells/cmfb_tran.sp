* ota with switched-capacitor cmfb, output common-mode recovery
.include corner.inc
.param vcm=0.9

.include ../../build/xschem/ota.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/cmfb.spice

vdd vdd 0 {vsup}
vcm vcm 0 {vcm}
vinp inp 0 1.05
vinn inn 0 0.75

* phases, period 200 ns
vp1 p1 0 pulse(0 {vsup} 0 1n 1n 96n 200n)
vp1e p1e 0 pulse(0 {vsup} 0 1n 1n 94n 200n)
vp1eb p1eb 0 pulse({vsup} 0 0 1n 1n 94n 200n)
vp2 p2 0 pulse(0 {vsup} 100n 1n 1n 96n 200n)
vp2b p2b 0 pulse({vsup} 0 100n 1n 1n 96n 200n)

* flip-around network with bench switches standing for the boosted ones
.model swb sw vt={vsup/2} vh=0 ron=300 roff=1e12
.subckt holdcm vdd vcm inp inn p1 p1e p1eb p2 p2b
xbias vdd 0 nbias vbcm ncas pcas vr vrb bias
xota vdd 0 sumn sump outp outn cmfb nbias p1e ncas pcas p1eb vcm ota
xcmfb vdd 0 p1e p1eb p2 p2b vcm vbcm outp outn cmfb cmfb
xcsp sump botp sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1
xcsn sumn botn sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1
cpp sump 0 0.3p
cpn sumn 0 0.3p
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1
s1p botp inp p1 0 swb
s1n botn inn p1 0 swb
s2p sump vr p1e 0 swb
s2n sumn vr p1e 0 swb
s3 outp outn p1e 0 swb
s4p botp outp p2 0 swb
s4n botn outn p2 0 swb
.ends

* offset, high rail, low rail
xoff vdd vcm inp inn p1 p1e p1eb p2 p2b holdcm
xhigh vdd vcm inp inn p1 p1e p1eb p2 p2b holdcm
xlow vdd vcm inp inn p1 p1e p1eb p2 p2b holdcm
.ic v(xoff.outp)=0.95 v(xoff.outn)=0.95 v(xoff.cmfb)=0.77
.ic v(xhigh.outp)={vsup} v(xhigh.outn)={vsup} v(xhigh.cmfb)=0
.ic v(xlow.outp)=0 v(xlow.outn)=0 v(xlow.cmfb)={vsup}

.control
tran 0.2n 2u
let ocm = (v(xoff.outp)+v(xoff.outn))/2 - v(vcm)
meas tran ocm_1 find ocm at=195n
meas tran ocm_5 find ocm at=995n
meas tran ocm_10 find ocm at=1995n
let mv1 = ocm_1*1e3
let mv5 = ocm_5*1e3
let mv10 = ocm_10*1e3
echo "ocm off: offset_mv after 1 period $&mv1 after 5 $&mv5 after 10 $&mv10"

let ocm = (v(xhigh.outp)+v(xhigh.outn))/2 - v(vcm)
meas tran ocm_1 find ocm at=195n
meas tran ocm_5 find ocm at=995n
meas tran ocm_10 find ocm at=1995n
let mv1 = ocm_1*1e3
let mv5 = ocm_5*1e3
let mv10 = ocm_10*1e3
echo "ocm high: offset_mv after 1 period $&mv1 after 5 $&mv5 after 10 $&mv10"

let ocm = (v(xlow.outp)+v(xlow.outn))/2 - v(vcm)
meas tran ocm_1 find ocm at=195n
meas tran ocm_5 find ocm at=995n
meas tran ocm_10 find ocm at=1995n
let mv1 = ocm_1*1e3
let mv5 = ocm_5*1e3
let mv10 = ocm_10*1e3
echo "ocm low: offset_mv after 1 period $&mv1 after 5 $&mv5 after 10 $&mv10"
.endc
.end
