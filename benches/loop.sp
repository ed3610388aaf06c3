klaxon-hold hold loop: Tian probes at the summing nodes and at the OTA outputs

.include ../spice/klaxon_hold.spice
.include phases.inc
.include supply.inc

.param period=200n p2width=96n
.param dm_v=0 dm_i=0 cm_v=0 cm_i=0

vinp vinps 0 0.9
vinn vinns 0 0.9
rinp vinps vinp 100
rinn vinns vinn 100

* klaxon_hold written out, with the loop broken at the OTA inputs and at the OTA outputs
xcore vdd 0 vinp vinn p1 p1b topp topn botp botn sh_core
xflip vdd 0 p2 p2b p1e p1eb vcm voutp voutn botp botn topp topn vr vrb flip_switches
xota vdd 0 otainp otainn otaoutp otaoutn cmfb nbias p1e ncas pcas p1eb vcm ota
xcmfb vdd 0 p1e p1eb p2 p2b vcm vbcm voutp voutn cmfb cmfb
xbias vdd 0 nbias vbcm ncas pcas vr vrb bias
xloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* differential probe at the summing nodes
vprobep otainn topp dc 0 ac {dm_v}
vproben otainp topn dc 0 ac {-dm_v}
iprobep 0 otainn dc 0 ac {dm_i}
iproben 0 otainp dc 0 ac {-dm_i}

* common-mode probe at the OTA outputs, which both the CMFB loop and the loop through Cs pass
vprobecp voutp otaoutp dc 0 ac {cm_v}
vprobecn voutn otaoutn dc 0 ac {cm_v}
iprobecp 0 voutp dc 0 ac {cm_i}
iprobecn 0 voutn dc 0 ac {cm_i}

* bench-only paths that act below 100 Hz and stand for the charge the hold keeps. Each summing node
* carries vr less its input on top of its output, plus the switch charge that the transient shows,
* and the CMFB node is tied through a 0.2 mHz filter to the output common mode of the transient.
.param chargep=0 chargen=0 outp_dc=0.9 outn_dc=0.9 cmfb_dc=0.75 gatep_dc=2.4 gaten_dc=2.4
btopp_dc ntopp 0 v = v(vr) - v(vinp) + v(voutp) + {chargep}
btopn_dc ntopn 0 v = v(vr) - v(vinn) + v(voutn) + {chargen}
bcmfb_sense ncmfb_sense 0 v = {cmfb_dc} + 50 * (v(voutp) + v(voutn) - {outp_dc} - {outn_dc})
rcmfb_sense ncmfb_sense ncmfb_slow 1g noisy=0
ccmfb_slow ncmfb_slow 0 1u
bcmfb_dc ncmfb 0 v = v(ncmfb_slow)
* the flip switches' gates are held at their transient level through 100 kohm, since 1 gohm loses
* to the precharge path through M3 and M8 at DC
vgatep_dc ngatep 0 {gatep_dc}
vgaten_dc ngaten 0 {gaten_dc}
rtopp_dc ntopp topp 1g noisy=0
rtopn_dc ntopn topn 1g noisy=0
rcmfb_dc ncmfb cmfb 100g noisy=0
rgatep_dc ngatep xflip.xflipp_gate 100k noisy=0
rgaten_dc ngaten xflip.xflipn_gate 100k noisy=0

* M11 of the p side's flip switch as its schematic gives it, alone at the drawn switch's own gate,
* drain and source voltages, since the extraction renumbers the drawn devices; 1/gds is r_flip
bflip_d nflip_d 0 v = v(botp)
bflip_g nflip_g 0 v = v(xflip.xflipp_gate)
bflip_s nflip_s 0 v = v(voutp)
xflip_alone nflip_d nflip_g nflip_s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* open-loop copy of the OTA on the same bias, inputs at vr plus span, outputs held at vcm below 1 mHz
.param span=0 dm_a=0 cm_a=0
xspan vdd 0 spanp spann spanoutp spanoutn spancmfb nbias 0 ncas pcas vdd vcm ota
xspanloadp spanoutp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xspanloadn spanoutn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
bspan_diff nspan_diff 0 v = v(spanoutp) - v(spanoutn)
rspan_diff nspan_diff nspan_dslow 1g noisy=0
cspan_diff nspan_dslow 0 1u
vspan_ac nspan_ac 0 dc 0 ac 1
bspanp spanp 0 v = v(vr) + {span} + ({cm_a} + {dm_a} / 2) * v(nspan_ac) - 0.5 * v(nspan_dslow)
bspann spann 0 v = v(vr) + {span} + ({cm_a} - {dm_a} / 2) * v(nspan_ac) + 0.5 * v(nspan_dslow)
bspan_cm nspan_cm 0 v = 0.8 + 50 * (v(spanoutp) + v(spanoutn) - 2 * v(vcm))
rspan_cm nspan_cm nspan_cslow 1g noisy=0
cspan_cm nspan_cslow 0 1u
bspan_cmfb spancmfb 0 v = v(nspan_cslow)

* single devices at the hold bias of the OTA's own, source at ground, whose drain noise the error
* budget reads through a noiseless 1 ohm transresistance; the budget's small-signal values are read
* from them and from a twin Rz too, since the OTA's own device names change in its extraction
vg_pair ng_pair 0 dc 0 ac 1
vd_pair nd_pair 0 0
vb_pair nb_pair 0 0
xpair_alone nd_pair ng_pair 0 nb_pair sky130_fd_pr__nfet_01v8 w=154 l=0.9 nf=11
hpair_noise nsid_pair 0 vd_pair 1
vg_load ng_load 0 dc 0 ac 1
vd_load nd_load 0 0
vb_load nb_load 0 0
xload_alone nd_load ng_load 0 nb_load sky130_fd_pr__pfet_01v8 w=154 l=0.25 nf=11
hload_noise nsid_load 0 vd_load 1
vg_second ng_second 0 dc 0 ac 1
vd_second nd_second 0 0
vb_second nb_second 0 0
xsecond_alone nd_second ng_second 0 nb_second sky130_fd_pr__pfet_01v8 w=280 l=0.25 nf=20
hsecond_noise nsid_second 0 vd_second 1
vg_sink ng_sink 0 dc 0 ac 1
vd_sink nd_sink 0 0
vb_sink nb_sink 0 0
xsink_alone nd_sink ng_sink 0 nb_sink sky130_fd_pr__nfet_01v8 w=20 l=1.5 nf=20
hsink_noise nsid_sink 0 vd_sink 1
vg_cascode ng_cascode 0 0
vd_cascode nd_cascode 0 0
xcascode_alone nd_cascode ng_cascode 0 0 sky130_fd_pr__pfet_01v8 w=154 l=0.25 nf=11
xzero_alone 0 0 0 sky130_fd_pr__res_high_po w=5.73 l=4.2

* starting guesses, the bias's among them, and more iterations for the operating points, which at
* ss_cold otherwise fall back to a transient operating point with the clocks at their time-zero levels;
* the open-loop copy's first-stage outputs move from 0.55 V at ss_cold to 0.94 V at ff_cold, so they
* are guessed at the level of the loop's own OTA in the transient; a fixed 0.55 V left the copy
* unsolved at ff_cold, and no guess left it unsolved at ss_cold on the extracted OTA
.param x1_guess=0.55
.nodeset v(voutp)=0.9 v(voutn)=0.9 v(otaoutp)=0.9 v(otaoutn)=0.9 v(xota.x1n)=0.55 v(xota.x1p)=0.55
.nodeset v(spanoutp)=0.9 v(spanoutn)=0.9 v(spancmfb)=0.92 v(cmfb)=0.92
.nodeset v(xspan.x1n)={x1_guess} v(xspan.x1p)={x1_guess}
.nodeset v(nbias)=0.71 v(ncas)=0.83 v(pcas)=0.37 v(vr)=1.01 v(vrb)=1.0 v(vbcm)=0.93 v(xbias.pbias)=0.45
.nodeset v(xbias.src)=0.048 v(xbias.casrc)=0.106 v(xbias.vrsrc)=0.274 v(xbias.vrbsrc)=0.264 v(xbias.reptail)=0.108
.nodeset v(xbias.rep1)=0.544
.option itl1=500

.control
* hold state of the transient at 195 ns, midscale input
tran 0.5n 2u 0 1n
meas tran v_topp find v(topp) at=1995n
meas tran v_topn find v(topn) at=1995n
meas tran v_vr find v(vr) at=1995n
set v_vr = "$&v_vr"
meas tran v_cmfb find v(cmfb) at=1995n
set v_cmfb = "$&v_cmfb"
meas tran v_gatep_track find v(xflip.xflipp_gate) at=1890n
if v_gatep_track > 1
  echo "Error: the flip switch gate reads $&v_gatep_track V in track, not discharged, so the deck does not reach it"
end
meas tran v_gatep find v(xflip.xflipp_gate) at=1995n
set v_gatep = "$&v_gatep"
meas tran v_gaten find v(xflip.xflipn_gate) at=1995n
set v_gaten = "$&v_gaten"
meas tran v_outp find v(voutp) at=1995n
set v_outp = "$&v_outp"
meas tran v_outn find v(voutn) at=1995n
set v_outn = "$&v_outn"
meas tran v_x1n find v(xota.x1n) at=1995n
set v_x1n = "$&v_x1n"
meas tran v_x1p find v(xota.x1p) at=1995n
set v_x1p = "$&v_x1p"
meas tran v_inp find v(vinp) at=1995n
meas tran v_inn find v(vinn) at=1995n
let charge_p = v_topp - v_outp - v_vr + v_inp
let charge_n = v_topn - v_outn - v_vr + v_inn
set v_topp = "$&v_topp"
set v_topn = "$&v_topn"
set charge_p = "$&charge_p"
set charge_n = "$&charge_n"
alterparam chargep = $charge_p
alterparam chargen = $charge_n
alterparam cmfb_dc = $v_cmfb
alterparam outp_dc = $v_outp
alterparam outn_dc = $v_outn
alterparam gatep_dc = $v_gatep
alterparam gaten_dc = $v_gaten
alterparam x1_guess = $v_x1n
alterparam holddc = 1
reset

* guard: the operating point must be that hold state within 20 mV
op
let drift = abs(v(voutp) - $v_outp)
let next = abs(v(voutn) - $v_outn)
if next > drift
  let drift = next
end
let next = abs(v(topp) - $v_topp)
if next > drift
  let drift = next
end
let next = abs(v(topn) - $v_topn)
if next > drift
  let drift = next
end
let next = abs(v(vr) - $v_vr)
if next > drift
  let drift = next
end
let next = abs(v(xota.x1n) - $v_x1n)
if next > drift
  let drift = next
end
let next = abs(v(xota.x1p) - $v_x1p)
if next > drift
  let drift = next
end
let next = abs(v(xflip.xflipp_gate) - $v_gatep)
if next > drift
  let drift = next
end
let op_drift_mv = 1000 * drift
print op_drift_mv
if drift > 20m
  echo "Error: the hold operating point is $&op_drift_mv mV away from the transient at 195 ns"
end
let vr_v = v(vr)
let summing_cm_v = (v(topp) + v(topn)) / 2
print vr_v summing_cm_v

* single devices at their OTA twins' bias
let value = v(otainp) - v(xota.sp)
alter vg_pair dc = $&value
set vgs_pair = "$&value"
let value = v(xota.x1n) - v(xota.sp)
alter vd_pair dc = $&value
set vds_pair = "$&value"
let value = -v(xota.sp)
alter vb_pair dc = $&value
let value = v(xota.ld) - v(vdd)
alter vg_load dc = $&value
set vgs_load = "$&value"
let value = v(xota.an) - v(vdd)
alter vd_load dc = $&value
set vds_load = "$&value"
let value = v(pcas) - v(xota.an)
alter vg_cascode dc = $&value
let value = v(xota.x1n) - v(xota.an)
alter vd_cascode dc = $&value
let value = v(xota.x1n) - v(vdd)
alter vg_second dc = $&value
set vgs_second = "$&value"
let value = v(otaoutp) - v(vdd)
alter vd_second dc = $&value
set vds_second = "$&value"
let value = v(cmfb)
alter vg_sink dc = $&value
set vgs_sink = "$&value"
let value = v(otaoutp)
alter vd_sink dc = $&value
set vds_sink = "$&value"
let r_flip = 1 / @m.xflip_alone.msky130_fd_pr__nfet_01v8[gds]
set r_flip = "$&r_flip"

* small-signal parameters of the hold state, which the error budget reads
op
let gm_pair = @m.xpair_alone.msky130_fd_pr__nfet_01v8[gm]
let id_pair = @m.xpair_alone.msky130_fd_pr__nfet_01v8[id]
let gm_load = @m.xload_alone.msky130_fd_pr__pfet_01v8[gm]
let gds_load = @m.xload_alone.msky130_fd_pr__pfet_01v8[gds]
let gm_cascode = @m.xcascode_alone.msky130_fd_pr__pfet_01v8[gm]
let gm_second = @m.xsecond_alone.msky130_fd_pr__pfet_01v8[gm]
let id_second = @m.xsecond_alone.msky130_fd_pr__pfet_01v8[id]
let gm_sink = @m.xsink_alone.msky130_fd_pr__nfet_01v8[gm]
let r_zero = @r.xzero_alone.rbody[resistance] + @r.xzero_alone.rhead[resistance]
let r_flip = $r_flip
print gm_pair id_pair gm_load gds_load gm_cascode gm_second id_second gm_sink r_zero r_flip > hold_op.txt
echo "vgs_pair = $vgs_pair" >> hold_op.txt
echo "vds_pair = $vds_pair" >> hold_op.txt
echo "vgs_load = $vgs_load" >> hold_op.txt
echo "vds_load = $vds_load" >> hold_op.txt
echo "vgs_second = $vgs_second" >> hold_op.txt
echo "vds_second = $vds_second" >> hold_op.txt
echo "vgs_sink = $vgs_sink" >> hold_op.txt
echo "vds_sink = $vds_sink" >> hold_op.txt

* drain noise of each single device, at 1 kHz and in the thermal floor at 10 MHz
noise v(nsid_pair) vg_pair lin 1 1k 1k
let value = onoise_spectrum ^ 2
set sid_pair_flicker = "$&value"
noise v(nsid_pair) vg_pair lin 1 10meg 10meg
let value = onoise_spectrum ^ 2
set sid_pair_thermal = "$&value"
noise v(nsid_load) vg_load lin 1 1k 1k
let value = onoise_spectrum ^ 2
set sid_load_flicker = "$&value"
noise v(nsid_load) vg_load lin 1 10meg 10meg
let value = onoise_spectrum ^ 2
set sid_load_thermal = "$&value"
noise v(nsid_second) vg_second lin 1 1k 1k
let value = onoise_spectrum ^ 2
set sid_second_flicker = "$&value"
noise v(nsid_second) vg_second lin 1 10meg 10meg
let value = onoise_spectrum ^ 2
set sid_second_thermal = "$&value"
noise v(nsid_sink) vg_sink lin 1 1k 1k
let value = onoise_spectrum ^ 2
set sid_sink_flicker = "$&value"
noise v(nsid_sink) vg_sink lin 1 10meg 10meg
let value = onoise_spectrum ^ 2
set sid_sink_thermal = "$&value"
echo "sid_pair_flicker = $sid_pair_flicker" >> hold_op.txt
echo "sid_pair_thermal = $sid_pair_thermal" >> hold_op.txt
echo "sid_load_flicker = $sid_load_flicker" >> hold_op.txt
echo "sid_load_thermal = $sid_load_thermal" >> hold_op.txt
echo "sid_second_flicker = $sid_second_flicker" >> hold_op.txt
echo "sid_second_thermal = $sid_second_thermal" >> hold_op.txt
echo "sid_sink_flicker = $sid_sink_flicker" >> hold_op.txt
echo "sid_sink_thermal = $sid_sink_thermal" >> hold_op.txt

* open-loop gain and inner common-mode gain at both ends of the summing-node span
alterparam span = -0.09
alterparam dm_a = 1
alterparam cm_a = 0
reset
ac lin 1 1k 1k
let value = db(v(spanoutp) - v(spanoutn))
set aol_low = "$&value"
alterparam dm_a = 0
alterparam cm_a = 1
reset
ac lin 1 1k 1k
let value = abs((v(spanoutp) + v(spanoutn)) / 2)
set cm_gain_low = "$&value"
alterparam span = 0.09
alterparam dm_a = 1
alterparam cm_a = 0
reset
ac lin 1 1k 1k
let value = db(v(spanoutp) - v(spanoutn))
set aol_high = "$&value"
alterparam dm_a = 0
alterparam cm_a = 1
reset
ac lin 1 1k 1k
let value = abs((v(spanoutp) + v(spanoutn)) / 2)
set cm_gain_high = "$&value"
alterparam span = 0
alterparam cm_a = 0

* differential loop
alterparam dm_v = 1
reset
ac dec 20 1k 2g
let tv_dm = -(v(topp) - v(topn)) / (v(otainn) - v(otainp))
set dm_plot = $curplot
alterparam dm_v = 0
alterparam dm_i = 1
reset
ac dec 20 1k 2g
let fb_dm = i(vprobep) - i(vproben)
let ti_dm = fb_dm / (2 - fb_dm)
let tv_dm = {$dm_plot}.tv_dm
let loop_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
set dm_plot = $curplot

* common-mode loop, both loops broken at the outputs
alterparam dm_i = 0
alterparam cm_v = 1
reset
ac dec 20 1k 2g
let tv_cm = -(v(otaoutp) + v(otaoutn)) / (v(voutp) + v(voutn))
let beta_cm = abs((v(topp) + v(topn)) / (v(voutp) + v(voutn)))
let beta = beta_cm[0]
set cm_plot = $curplot
alterparam cm_v = 0
alterparam cm_i = 1
reset
ac dec 20 1k 2g
let fb_cm = (i(vprobecp) + i(vprobecn)) / 2
let ti_cm = fb_cm / (1 - fb_cm)
let tv_cm = {$cm_plot}.tv_cm
let loop_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
let loop_dm = {$dm_plot}.loop_dm
let beta = {$cm_plot}.beta

* inner loop: the OTA's common-mode gain times the feedback factor of Cs
let cm_inner_low = $cm_gain_low * beta
let cm_inner_high = $cm_gain_high * beta
let aol_low_db = $aol_low
let aol_high_db = $aol_high
print beta cm_inner_low cm_inner_high aol_low_db aol_high_db
print beta >> hold_op.txt

* margins read here for design work only
let mag_dm = abs(loop_dm)
let phase_dm = 180 / pi * cph(loop_dm)
meas ac fu_dm when mag_dm=1 fall=1
meas ac phase_u_dm find phase_dm at=fu_dm
let fu_dm_mhz = fu_dm / 1e6
let pm_check_deg = 180 + phase_u_dm
let dc_dm = real(loop_dm[0])
let mag_cm = abs(loop_cm)
let phase_cm = 180 / pi * cph(loop_cm)
meas ac fu_cm when mag_cm=1 fall=1
meas ac phase_u_cm find phase_cm at=fu_cm
let fu_cm_mhz = fu_cm / 1e6
let cm_pm_check_deg = 180 + phase_u_cm
let dc_cm = real(loop_cm[0])
print dc_dm fu_dm_mhz pm_check_deg dc_cm fu_cm_mhz cm_pm_check_deg

set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_dm loop_cm
.endc

.end
