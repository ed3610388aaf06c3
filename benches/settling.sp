klaxon-hold settling: alternating full-scale steps with a 400 ns hold, input common mode at both ends of its range

.include ../spice/klaxon_hold.spice
.include phases.inc
.include supply.inc

* +fs and -fs at common mode vcm+50m, then at vcm-50m
.param period=500n p2width=396n
.param fs=0.3 cmhigh=0.95 cmlow=0.85

vinp vinps 0 pwl(0 {cmhigh+fs} 499n {cmhigh+fs} 500n {cmhigh-fs} 999n {cmhigh-fs} 1000n {cmhigh+fs}
+ 1499n {cmhigh+fs} 1500n {cmhigh-fs} 1999n {cmhigh-fs} 2000n {cmlow+fs} 2499n {cmlow+fs} 2500n {cmlow-fs} 3000n {cmlow-fs})
vinn vinns 0 pwl(0 {cmhigh-fs} 499n {cmhigh-fs} 500n {cmhigh+fs} 999n {cmhigh+fs} 1000n {cmhigh-fs}
+ 1499n {cmhigh-fs} 1500n {cmhigh+fs} 1999n {cmhigh+fs} 2000n {cmlow-fs} 2499n {cmlow-fs} 2500n {cmlow+fs} 3000n {cmlow+fs})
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
save v(voutp) v(voutn) v(vinp) v(vinn) v(p2) v(p1e)
tran 0.1n 3u 1u 0.2n
wrdata settling.txt v(voutp) v(voutn) v(vinp) v(vinn) v(p2) v(p1e)
.endc

.end
