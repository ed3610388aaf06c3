* ota first-stage reset in track: boosted gate, overdrive and on-resistance of M12
.include corner.inc
.options method=gear reltol=1e-4
.param vcm=0.9

.include ota.inc
.include ../../build/xschem/bias.spice

vdd vdd 0 {vsup}
vcm vcm 0 {vcm}
xbias vdd 0 nbias vbcm ncas pcas vr vrb bias
xota vdd 0 vr vr outp outn cmfb nbias p1e ncas pcas p1eb vcm ota
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1

* phases, period 200 ns, 1 ns edges
vp1e p1e 0 pulse(0 {vsup} 0 1n 1n 94n 200n)
vp1eb p1eb 0 pulse({vsup} 0 0 1n 1n 94n 200n)

* M12 as its schematic gives it, alone at the switch's own gate, drain and source voltages, since the
* extraction renumbers the drawn devices
bdrain ndrain 0 v = v(xota.x1n)
bgate ngate 0 v = v(xota.reset_gate)
bsource nsource 0 v = v(xota.x1p)
xalone ndrain ngate nsource 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='0.29 * 4' as='0.29 * 4' pd='2 * 4.29'
+ ps='2 * 4.29' nrd='0.29 / 4' nrs='0.29 / 4' sa=0 sb=0 sd=0 mult=1 m=1

* track: inputs on vr, outputs shorted and held at vcm below 1 mhz, bench only
rshort outp outn 500
bcm ncm 0 v = 0.8 + 50 * (v(outp) + v(outn) - 2 * v(vcm))
rcm ncm ncm_slow 1g noisy=0
ccm ncm_slow 0 1u
bcmfb cmfb 0 v = v(ncm_slow)
.nodeset v(outp)=0.9 v(outn)=0.9 v(cmfb)=0.92 v(ncm_slow)=0.92

.control
save v(vdd) v(vcm) v(xota.reset_gate) v(xota.x1n) v(xota.x1p) @m.xalone.msky130_fd_pr__nfet_01v8[vth]
+ @m.xalone.msky130_fd_pr__nfet_01v8[gds]
tran 0.1n 600n 0 0.2n

* third period, 2 ns before p1e falls
meas tran gate find v(xota.reset_gate) at=493n
meas tran stage find v(xota.x1n) at=493n
meas tran other find v(xota.x1p) at=493n
meas tran threshold find @m.xalone.msky130_fd_pr__nfet_01v8[vth] at=493n
meas tran conductance find @m.xalone.msky130_fd_pr__nfet_01v8[gds] at=493n
meas tran gate_peak max v(xota.reset_gate) from=400n to=600n
meas tran stage_low min v(xota.x1n) from=400n to=600n
let reset_k = (gate - v(vcm)[0]) / v(vdd)[0]
let reset_overdrive_mv = 1000 * (gate - stage - threshold)
let reset_ohm = 1 / conductance
let reset_stress_v = gate_peak - stage_low
print stage other gate threshold reset_k reset_overdrive_mv reset_ohm reset_stress_v
if reset_overdrive_mv < 200
  echo "reset overdrive $&reset_overdrive_mv mV, under the 200 mV that a switch needs"
end
if reset_stress_v > v(vdd)[0] + 0.1
  echo "reset gate $&reset_stress_v V over the first stage, past vdd + 0.1 V"
end
.endc
.end
