klaxon-hold supply spur: 50 mVpp ripple at bin 11 on vdd and on the clock high levels, tone at bin 17 of 50

.include ../spice/klaxon_hold.spice
.include phases.inc

.param period=200n p2width=96n
.param fin={17/50/period} fripple={11/50/period}

vsupply vdd 0 dc {vdd} sin({vdd} 25m {fripple})
vvcm vcmsource 0 0.9
rvcm vcmsource vcm 1k
cvcm vcm 0 10p

vinp vinps 0 sin(0.9 0.3 {fin})
vinn vinns 0 sin(0.9 -0.3 {fin})
rinp vinps vinp 100
rinn vinns vinn 100

xdut vdd 0 vinp vinn vcm p1 p1b p1e p1eb p2 p2b voutp voutn klaxon_hold
xloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.include start.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(voutp) v(voutn) v(p2) v(vdd)
* six periods skipped: the samples of the third period still carry the start of the boosters and
* the CMFB from the operating point, 0.8 mV at ss_cold, which two skipped periods let into the record
tran 0.5n 11.2u 1.2u 1n
wrdata spur.txt v(voutp) v(voutn) v(p2) v(vdd)
.endc

.end
