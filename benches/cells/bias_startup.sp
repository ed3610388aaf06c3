* bias start-up from a vdd ramp
.include corner.inc

.include ../../build/xschem/bias.spice

* one copy per ramp, each read through a unit nmos like the tail's
vfast vfast 0 pwl(0 0 1u {vsup})
vslow vslow 0 pwl(0 0 100u {vsup})
xfast vfast 0 nfast vbfast ncasfast pcasfast vrfast vrbfast bias
xslow vslow 0 nslow vbslow ncasslow pcasslow vrslow vrbslow bias
xmfast dfast nfast 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xmslow dslow nslow 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
vafast vfast dfast 0
vaslow vslow dslow 0

.control
tran 50n 130u uic
meas tran ifast find i(vafast) at=20u
meas tran islow find i(vaslow) at=130u
meas tran vbfast find v(vbfast) at=20u
meas tran vrfast find v(vrfast) at=20u
let target = 0.9 * ifast
meas tran upfast when i(vafast)=target rise=last
let ifast_ua = ifast*1e6
let islow_ua = islow*1e6
let up_us = (upfast - 1u) * 1e6
echo "iref_ua fast $&ifast_ua slow $&islow_ua vbcm $&vbfast vr $&vrfast"
echo "fast ramp: 90% of iref $&up_us us after the end of the ramp"
.endc
.end
