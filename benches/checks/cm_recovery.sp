* output common-mode recovery of the whole IP from a 50 mV offset and from both rails
.include corner.inc
.options method=gear reltol=1e-4

.include ../../build/xschem/boot_switch.spice
.include ../../build/xschem/gate_booster.spice
.include ../../build/xschem/sample_caps.spice
.include ../../build/xschem/flip_switches.spice
.include ../../build/xschem/ota.spice
.include ../../build/xschem/cmfb.spice
.include ../../build/xschem/bias.spice
.include ../../spice/klaxon_hold.spice
.include ../phases.inc
.include ../supply.inc

.param period=200n p2width=96n
vinp vinps 0 0.9
vinn vinns 0 0.9
rinp vinps vinp 100
rinn vinns vinn 100

.subckt loaded vdd vinp vinn vcm p1 p1b p1e p1eb p2 p2b
xdut vdd 0 vinp vinn vcm p1 p1b p1e p1eb p2 p2b voutp voutn klaxon_hold
xloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
.ends

xoffset vdd vinp vinn vcm p1 p1b p1e p1eb p2 p2b loaded
xhigh vdd vinp vinn vcm p1 p1b p1e p1eb p2 p2b loaded
xlow vdd vinp vinn vcm p1 p1b p1e p1eb p2 p2b loaded
.ic v(xoffset.voutp)=0.95 v(xoffset.voutn)=0.95 v(xoffset.xdut.cmfb)=0.77
.ic v(xhigh.voutp)=1.8 v(xhigh.voutn)=1.8 v(xhigh.xdut.cmfb)=0
.ic v(xlow.voutp)=0 v(xlow.voutn)=0 v(xlow.xdut.cmfb)=1.8

.control
tran 0.5n 2u 0 1n
let cm = (v(xoffset.voutp) + v(xoffset.voutn)) / 2 - v(vcm)
meas tran cm1 find cm at=195n
meas tran cm5 find cm at=995n
meas tran cm10 find cm at=1995n
let first_mv = 1000 * cm1
let fifth_mv = 1000 * cm5
let tenth_mv = 1000 * cm10
echo "offset start, output common mode against vcm after 1, 5 and 10 periods (mV): $&first_mv $&fifth_mv $&tenth_mv"

let cm = (v(xhigh.voutp) + v(xhigh.voutn)) / 2 - v(vcm)
meas tran cm1 find cm at=195n
meas tran cm5 find cm at=995n
meas tran cm10 find cm at=1995n
let first_mv = 1000 * cm1
let fifth_mv = 1000 * cm5
let tenth_mv = 1000 * cm10
echo "high start, output common mode against vcm after 1, 5 and 10 periods (mV): $&first_mv $&fifth_mv $&tenth_mv"

let cm = (v(xlow.voutp) + v(xlow.voutn)) / 2 - v(vcm)
meas tran cm1 find cm at=195n
meas tran cm5 find cm at=995n
meas tran cm10 find cm at=1995n
let first_mv = 1000 * cm1
let fifth_mv = 1000 * cm5
let tenth_mv = 1000 * cm10
echo "low start, output common mode against vcm after 1, 5 and 10 periods (mV): $&first_mv $&fifth_mv $&tenth_mv"
.endc
.end
