klaxon-hold hold common mode: four periods, then one hold of 1.1 us on a full-scale sample

.include ../spice/klaxon_hold.spice
.include phases.inc
.include supply.inc

* the fifth hold starts at 900 ns and never ends
.param period=200n p2width=96n holdfrom=950n
.param fs=0.3

vinp vinps 0 {0.9 + fs}
vinn vinns 0 {0.9 - fs}
rinp vinps vinp 100
rinn vinns vinn 100

xdut vdd 0 vinp vinn vcm p1 p1b p1e p1eb p2 p2b voutp voutn klaxon_hold
xloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.include start.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(voutp) v(voutn) v(vinp) v(vinn) v(vcm) v(p2) v(p1e) v(xdut.cmfb)
tran 0.5n 2u 0 1n
wrdata hold_cm.txt v(voutp) v(voutn) v(vinp) v(vinn) v(vcm) v(p2) v(p1e) v(xdut.cmfb)
.endc

.end
