klaxon-hold bias start-up: supply ramps of 1 us and 100 us from zero, bias loaded by the OTA

* the mirror device is the reference device of the bias, so it copies iref one to one
.param ramp=1u

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
xbias vdd 0 nbias vbcm ncas pcas vr vrb bias
vmeter vdd drain 0
xmirror drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1

* next stage: the OTA with its summing nodes on vr and its CMFB node on vbcm as in steady state,
* the sampling and load capacitors, the CMFB refresh capacitors on vbcm and the reset booster on vrb;
* the OTA's own reset booster stays off, as in hold
xota vdd 0 vr vr outp outn vbcm nbias 0 ncas pcas vdd 0 ota
xcsp vr 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xcsn vr 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xrefreshp vbcm 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrefreshn vbcm 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xbooster vrb 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.control
save i(vmeter) v(vr) v(vbcm)
tran 10n 21u 0 20n
meas tran iref avg i(vmeter) from=19u to=21u
let iref_ua = 1e6 * iref
print iref_ua
* time from the end of the ramp until the reference current last rises through 90% of its final value;
* a bias that never started has no such time and reads 1000 us, past the end of the run
let bias_up_us = 1000
if iref_ua > 1
  let target = 0.9 * iref
  meas tran up when i(vmeter)=target rise=last
  let bias_up_us = 1e6 * (up - 1u)
  if bias_up_us < 0
    let bias_up_us = 0
  end
else
  echo "the bias did not start: its reference current is $&iref_ua uA"
end
meas tran vr_v find v(vr) at=20u
meas tran vbcm_v find v(vbcm) at=20u
print bias_up_us vr_v vbcm_v
alterparam ramp=100u
reset
tran 50n 120u 0 200n
meas tran iref avg i(vmeter) from=118u to=120u
let iref_ua = 1e6 * iref
print iref_ua
.endc

.end
