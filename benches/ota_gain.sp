klaxon-hold OTA alone: differential open-loop gain at both ends of the summing-node span

.include ../build/xschem/bias.spice

vsupply vdd 0 {vdd}
vvcm vcm 0 0.9

xbias vdd 0 nbias vbcm ncas pcas vr vrb bias
xota vdd 0 inp inn outp outn cmfb nbias 0 ncas pcas vdd vcm ota

* inputs at vr plus span; below 1 mHz one servo holds the differential output at zero and another
* holds the output common mode at vcm through cmfb, as the open-loop copy of the loop testbench does
.param span=-0.09
vac nac 0 dc 0 ac 1
bdiff ndiff 0 v = v(outp) - v(outn)
rdiff ndiff ndiff_slow 1g noisy=0
cdiff ndiff_slow 0 1u
binp inp 0 v = v(vr) + {span} + 0.5 * v(nac) - 0.5 * v(ndiff_slow)
binn inn 0 v = v(vr) + {span} - 0.5 * v(nac) + 0.5 * v(ndiff_slow)
bcm ncm 0 v = 0.8 + 50 * (v(outp) + v(outn) - 2 * v(vcm))
rcm ncm ncm_slow 1g noisy=0
ccm ncm_slow 0 1u
bcmfb cmfb 0 v = v(ncm_slow)

.nodeset v(outp)=0.9 v(outn)=0.9 v(cmfb)=0.92
.nodeset v(nbias)=0.71 v(ncas)=0.83 v(pcas)=0.37 v(vr)=1.01 v(vrb)=1.0 v(vbcm)=0.93 v(xbias.pbias)=0.45
.nodeset v(xbias.src)=0.048 v(xbias.casrc)=0.106 v(xbias.vrsrc)=0.274 v(xbias.vrbsrc)=0.264 v(xbias.reptail)=0.108
.nodeset v(xbias.rep1)=0.544
.option itl1=500

.control
* bottom of the span
op
let value = v(vr)
set vr_low = "$&value"
let value = (v(outp) + v(outn)) / 2 - v(vcm)
set outcm_low = "$&value"
ac lin 1 1k 1k
let value = db(v(outp) - v(outn))
set gain_low = "$&value"

* top of the span
alterparam span = 0.09
reset
op
let value = v(vr)
set vr_high = "$&value"
let value = (v(outp) + v(outn)) / 2 - v(vcm)
set outcm_high = "$&value"
ac lin 1 1k 1k
let value = db(v(outp) - v(outn))
set gain_high = "$&value"

let gain_low_db = $gain_low
let gain_high_db = $gain_high
let vr_low_v = $vr_low
let vr_high_v = $vr_high
let outcm_low_v = $outcm_low
let outcm_high_v = $outcm_high
print gain_low_db gain_high_db vr_low_v vr_high_v outcm_low_v outcm_high_v > gain.txt
.endc

.end
