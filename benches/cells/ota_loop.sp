* ota hold loop gain, tian probes
.include corner.inc
.param vcm=0.9

.include ../../build/xschem/ota.spice
.include ../../build/xschem/bias.spice

* one copy of the hold loop per probe run, so each ac sweep sees one injection
.subckt holdloop vdd vcm refp refn dmv=0 dmi=0 cmv=0 cmi=0
xbias vdd 0 nbias vbcm ncas pcas vr vrb bias
xota vdd 0 ip in otaoutp otaoutn cmr nbias 0 ncas pcas vdd vcm ota

* flip path, sample caps, summing-node parasitics, load
rflipp outp botp 500
rflipn outn botn 500
xcsp sump botp sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1
xcsn sumn botn sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1
cpp sump 0 0.3p
cpn sumn 0 0.3p
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1

* cmfb in hold: sense caps only
xcsensp cmr outp sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1 m=1
xcsensn cmr outn sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1 m=1

* dc paths, bench only, act below 100 hz
* the summing-node references sit at vr, and shifting them moves the outputs to vcm +/- swing
brefp nrefp 0 v = v(vr) + v(refp) - {vcm}
brefn nrefn 0 v = v(vr) + v(refn) - {vcm}
rdcp1 sump nrefp 1g
rdcp2 sump botp 1g
rdcn1 sumn nrefn 1g
rdcn2 sumn botn 1g
ecm ecm 0 vol='(v(outp)+v(outn))/2 - v(vcm) + v(vbcm)'
rdcc cmr ecm 1g

* probes: topp drives inn, topn drives inp
vtp in sump dc 0 ac {dmv}
itp 0 in dc 0 ac {dmi}
vtn ip sumn dc 0 ac {-dmv}
itn 0 ip dc 0 ac {-dmi}
vtcp outp otaoutp dc 0 ac {cmv}
vtcn outn otaoutn dc 0 ac {cmv}
itcp 0 outp dc 0 ac {cmi}
itcn 0 outn dc 0 ac {cmi}
.ends

vdd vdd 0 {vsup}
vcm vcm 0 {vcm}
vrefp refp 0 {vcm}
vrefn refn 0 {vcm}
xdv vdd vcm refp refn holdloop dmv=1
xdi vdd vcm refp refn holdloop dmi=1
xcv vdd vcm refp refn holdloop cmv=1
xci vdd vcm refp refn holdloop cmi=1

.control
foreach sw 0 0.3
  alter vrefp dc = 0.9 - $sw
  alter vrefn dc = 0.9 + $sw
  op
  echo "op swing $sw: outp $&v(xdv.outp) outn $&v(xdv.outn) x1 $&v(xdv.xota.x1n) $&v(xdv.xota.x1p) vr $&v(xdv.vr) cmfb $&v(xdv.cmr) vbcm $&v(xdv.vbcm) tail $&v(xdv.xota.sp) itail $&@m.xdv.xota.xm5.msky130_fd_pr__nfet_01v8[id]"
  ac dec 20 100 10g
  let v1 = (v(xdv.in)-v(xdv.ip))/2
  let i1 = (i(v.xdv.vtp)-i(v.xdv.vtn))/2
  let v2 = (v(xdi.in)-v(xdi.ip))/2
  let i2 = (i(v.xdi.vtp)-i(v.xdi.vtn))/2
  let t = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let adb = db((v(xdv.outp)-v(xdv.outn))/(v(xdv.ip)-v(xdv.in)))
  meas ac aol_db find adb at=1e3
  meas ac loop_db find tdb at=1e3
  meas ac fc when tdb=0
  meas ac ph find tph at=fc
  meas ac ph0 find tph at=1e3
  let pm = 180 + ph - 360*floor((ph0+180)/360)
  echo "dm swing $sw: aol_db $&aol_db loop_db $&loop_db crossover_hz $&fc pm_deg $&pm"
  if $sw = 0
    let v1 = (v(xcv.outp) + v(xcv.outn)) / 2
    let i1 = (i(v.xcv.vtcp) + i(v.xcv.vtcn)) / 2
    let v2 = (v(xci.outp) + v(xci.outn)) / 2
    let i2 = (i(v.xci.vtcp) + i(v.xci.vtcn)) / 2
    let t = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac cm_loop_db find tdb at=1e3
    meas ac cm_fc when tdb=0
    meas ac cm_ph find tph at=cm_fc
    meas ac cm_ph0 find tph at=1e3
    let cm_pm = 180 + cm_ph - 360*floor((cm_ph0+180)/360)
    let cm_pm = cm_pm - 360*floor(cm_pm/360)
    echo "cm: loop_db $&cm_loop_db crossover_hz $&cm_fc pm_deg $&cm_pm"
  end
end
.endc
.end
