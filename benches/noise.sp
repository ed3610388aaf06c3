klaxon-hold noise: .noise in track and in hold, switches held by DC levels

.include ../spice/klaxon_hold.spice
.include phases.inc
.include supply.inc

.param period=200n p2width=96n

vinp vinps 0 dc 0.9 ac 1
vinn vinns 0 0.9
rinp vinps vinp 100
rinn vinns vinn 100

xdut vdd 0 vinp vinn vcm p1 p1b p1e p1eb p2 p2b voutp voutn klaxon_hold
xloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* differential charge on the sampling capacitors, read without loading them
bsampled sampled 0 v = v(xdut.botp) - v(xdut.topp) - v(xdut.botn) + v(xdut.topn)

* bench-only noiseless paths that act below 100 Hz and stand for the charge each phase keeps: in hold
* each summing node follows its output as its sampling capacitor would, and in both phases the CMFB node
* is tied stiffly, through a 0.2 mHz filter, to the output common mode of the transient, as the
* switched-capacitor CMFB holds it
.param topp_dc=0.9 topn_dc=0.9 outp_dc=0.9 outn_dc=0.9 cmfb_dc=0.75 follow=0
.param rgate=1e15 inp_dc=0 inn_dc=0 flipp_dc=0 flipn_dc=0 boost_dc=2.4 short_dc=2.4 stage_dc=2.2
btopp_dc ntopp 0 v = {topp_dc} + {follow} * (v(voutp) - {outp_dc})
btopn_dc ntopn 0 v = {topn_dc} + {follow} * (v(voutn) - {outn_dc})
bcmfb_sense ncmfb_sense 0 v = {cmfb_dc} + 50 * (v(voutp) + v(voutn) - {outp_dc} - {outn_dc})
rcmfb_sense ncmfb_sense ncmfb_slow 1g noisy=0
ccmfb_slow ncmfb_slow 0 1u
bcmfb_dc ncmfb 0 v = v(ncmfb_slow)
* every switch gate is held at its transient level of the phase through 100 kohm, and the guard
* checks the gates of the switches that are on, since an off gate only discharges further at DC; since 1 gohm loses to the
* precharge path through M3 and M8 at DC; a switch at zero Vds has no gm, so its gate adds no noise
vinp_dc ninp 0 {inp_dc}
vinn_dc ninn 0 {inn_dc}
vflipp_dc nflipp 0 {flipp_dc}
vflipn_dc nflipn 0 {flipn_dc}
vboost_dc nboost 0 {boost_dc}
vshort_dc nshort 0 {short_dc}
vstage_dc nstage 0 {stage_dc}
rtopp_dc ntopp xdut.topp 1g noisy=0
rtopn_dc ntopn xdut.topn 1g noisy=0
rcmfb_dc ncmfb xdut.cmfb 100g noisy=0
* the gate holds are open in the transient and close to 100 kohm for the operating points. The core
* and the flip switches are simulated from their extractions, where the bootstraps' gate nets are
* xbootp_gate, xbootn_gate, xflipp_gate and xflipn_gate; a misnamed net would float on its own and
* read 0 V, which the guards of track and hold refuse. The OTA's first-stage reset is on reset_gate.
rinp_dc ninp xdut.xcore.xbootp_gate {rgate} noisy=0
rinn_dc ninn xdut.xcore.xbootn_gate {rgate} noisy=0
rflipp_dc nflipp xdut.xflip.xflipp_gate {rgate} noisy=0
rflipn_dc nflipn xdut.xflip.xflipn_gate {rgate} noisy=0
rboost_dc nboost xdut.xflip.reset_gate {rgate} noisy=0
rshort_dc nshort xdut.xflip.short_gate {rgate} noisy=0
rstage_dc nstage xdut.xota.reset_gate {rgate} noisy=0

.control
* track state 90 ns into the tenth period, hold state at 195 ns
tran 0.5n 2u 0 1n
meas tran t_topp find v(xdut.topp) at=1890n
set t_topp = "$&t_topp"
meas tran t_topn find v(xdut.topn) at=1890n
set t_topn = "$&t_topn"
meas tran t_cmfb find v(xdut.cmfb) at=1890n
set t_cmfb = "$&t_cmfb"
meas tran t_outp find v(voutp) at=1890n
set t_outp = "$&t_outp"
meas tran t_outn find v(voutn) at=1890n
set t_outn = "$&t_outn"
meas tran t_botp find v(xdut.botp) at=1890n
set t_botp = "$&t_botp"
meas tran h_topp find v(xdut.topp) at=1995n
set h_topp = "$&h_topp"
meas tran h_topn find v(xdut.topn) at=1995n
set h_topn = "$&h_topn"
meas tran h_cmfb find v(xdut.cmfb) at=1995n
set h_cmfb = "$&h_cmfb"
meas tran t_inp find v(xdut.xcore.xbootp_gate) at=1890n
set t_inp = "$&t_inp"
meas tran t_inn find v(xdut.xcore.xbootn_gate) at=1890n
set t_inn = "$&t_inn"
meas tran t_boost find v(xdut.xflip.reset_gate) at=1890n
set t_boost = "$&t_boost"
meas tran t_short find v(xdut.xflip.short_gate) at=1890n
set t_short = "$&t_short"
meas tran t_stage find v(xdut.xota.reset_gate) at=1890n
set t_stage = "$&t_stage"
meas tran t_vr find v(xdut.vr) at=1890n
set t_vr = "$&t_vr"
meas tran t_flipp find v(xdut.xflip.xflipp_gate) at=1890n
set t_flipp = "$&t_flipp"
meas tran t_flipn find v(xdut.xflip.xflipn_gate) at=1890n
set t_flipn = "$&t_flipn"
meas tran h_inp find v(xdut.xcore.xbootp_gate) at=1995n
set h_inp = "$&h_inp"
meas tran h_inn find v(xdut.xcore.xbootn_gate) at=1995n
set h_inn = "$&h_inn"
meas tran h_boost find v(xdut.xflip.reset_gate) at=1995n
set h_boost = "$&h_boost"
meas tran h_short find v(xdut.xflip.short_gate) at=1995n
set h_short = "$&h_short"
meas tran h_stage find v(xdut.xota.reset_gate) at=1995n
set h_stage = "$&h_stage"
meas tran h_flipp find v(xdut.xflip.xflipp_gate) at=1995n
set h_flipp = "$&h_flipp"
meas tran h_flipn find v(xdut.xflip.xflipn_gate) at=1995n
set h_flipn = "$&h_flipn"
meas tran h_outp find v(voutp) at=1995n
set h_outp = "$&h_outp"
meas tran h_outn find v(voutn) at=1995n
set h_outn = "$&h_outn"

* track
if $t_inp < 1.5 | $t_inn < 1.5
  echo "Error: an input switch gate reads $t_inp V and $t_inn V in track, not boosted, so the deck does not reach it"
end
if $t_stage < 1.5
  echo "Error: the OTA's first-stage reset gate reads $t_stage V in track, not boosted, so the deck does not reach it"
end
alterparam rgate = 100k
alterparam topp_dc = $t_topp
alterparam topn_dc = $t_topn
alterparam cmfb_dc = $t_cmfb
alterparam outp_dc = $t_outp
alterparam outn_dc = $t_outn
alterparam inp_dc = $t_inp
alterparam inn_dc = $t_inn
alterparam boost_dc = $t_boost
alterparam short_dc = $t_short
alterparam stage_dc = $t_stage
alterparam flipp_dc = $t_flipp
alterparam flipn_dc = $t_flipn
alterparam trackdc = 1
reset
op
let drift = abs(v(voutp) - $t_outp)
let next = abs(v(xdut.botp) - $t_botp)
if next > drift
  let drift = next
end
let next = abs(v(xdut.xcore.xbootp_gate) - $t_inp)
if next > drift
  let drift = next
end
let next = abs(v(xdut.xcore.xbootn_gate) - $t_inn)
if next > drift
  let drift = next
end
let next = abs(v(xdut.xflip.reset_gate) - $t_boost)
if next > drift
  let drift = next
end
let next = abs(v(xdut.xflip.short_gate) - $t_short)
if next > drift
  let drift = next
end
let next = abs(v(xdut.xota.reset_gate) - $t_stage)
if next > drift
  let drift = next
end
let next = abs(v(xdut.vr) - $t_vr)
if next > drift
  let drift = next
end
let track_drift_mv = 1000 * drift
print track_drift_mv
if drift > 20m
  echo "Error: the track operating point is $&track_drift_mv mV away from the transient"
end
noise v(sampled) vinp dec 20 1 10g 1
setplot noise2
print all > noise_track.txt

* hold
if $h_flipp < 1.5 | $h_flipn < 1.5
  echo "Error: a flip switch gate reads $h_flipp V and $h_flipn V in hold, not boosted, so the deck does not reach it"
end
alterparam topp_dc = $h_topp
alterparam topn_dc = $h_topn
alterparam cmfb_dc = $h_cmfb
alterparam outp_dc = $h_outp
alterparam outn_dc = $h_outn
alterparam follow = 1
alterparam inp_dc = $h_inp
alterparam inn_dc = $h_inn
alterparam boost_dc = $h_boost
alterparam short_dc = $h_short
alterparam stage_dc = $h_stage
alterparam flipp_dc = $h_flipp
alterparam flipn_dc = $h_flipn
alterparam trackdc = 0
alterparam holddc = 1
reset
op
let drift = abs(v(voutp) - $h_outp)
let next = abs(v(voutn) - $h_outn)
if next > drift
  let drift = next
end
let next = abs(v(xdut.xflip.xflipp_gate) - $h_flipp)
if next > drift
  let drift = next
end
let next = abs(v(xdut.xflip.xflipn_gate) - $h_flipn)
if next > drift
  let drift = next
end
let hold_drift_mv = 1000 * drift
print hold_drift_mv
if drift > 20m
  echo "Error: the hold operating point is $&hold_drift_mv mV away from the transient at 195 ns"
end
noise v(voutp, voutn) vinp dec 20 1 10g 1
setplot noise4
print all > noise_hold.txt

* supply to differential output in hold at the supply spur's 1.1 MHz, which the model takes
alter @vinp[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 1.1meg 1.1meg
let supply_gain = real(v(voutp) - v(voutn))
print supply_gain
.endc

.end
