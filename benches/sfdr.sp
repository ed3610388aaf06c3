klaxon-hold sfdr: full-scale tone at bin 61 of 128, six periods skipped

.include ../spice/klaxon_hold.spice
.include phases.inc
.include supply.inc

.param period=200n p2width=96n
.param fin={61/128/period}
.param incm=0.9

vinp vinps 0 sin({incm} 0.3 {fin})
vinn vinns 0 sin({incm} -0.3 {fin})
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
save v(voutp) v(voutn) v(p2) v(vcm) v(xdut.vr) v(p1e) v(xdut.xota.x1p) v(xdut.xota.x1n)
* six periods skipped: the samples of the third period still carry the start of the boosters and
* the CMFB from the operating point, 0.8 mV at ss_cold, which two skipped periods let into the record
tran 0.5n 26.8u 1.2u 1n
wrdata sfdr.txt v(voutp) v(voutn) v(p2) v(vcm) v(p1e) v(xdut.xota.x1p) v(xdut.xota.x1n)

* vr at the last sample, and how far the reset booster's draw has pulled it below its mean
meas tran vr_sample find v(xdut.vr) at=26595n
meas tran vr_mean avg v(xdut.vr) from=1.2u to=26.8u
let vr_sample_v = vr_sample
let vr_sag_mv = 1000 * (vr_mean - vr_sample)
print vr_sample_v vr_sag_mv
.endc

.end
