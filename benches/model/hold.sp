klaxon-hold model fit: held output against input level, one level a period

.include ../../spice/klaxon_hold.spice
.include ../phases.inc
.include ../supply.inc

.param period=200n p2width=96n

* input staircase, one level a period, written by the fit
.include levels.inc
binp vinps 0 v = 0.9 + v(level)
binn vinns 0 v = 0.9 - v(level)
rinp vinps vinp 100
rinn vinns vinn 100

xdut vdd 0 vinp vinn vcm p1 p1b p1e p1eb p2 p2b voutp voutn klaxon_hold
xloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.include ../start.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(voutp) v(voutn) v(p2) v(p1e) v(level)
tran 0.5n 6.2u 0 1n
wrdata hold.txt v(voutp) v(voutn) v(p2) v(p1e) v(level)
.endc

.end
