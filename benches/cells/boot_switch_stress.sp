* bootstrap stress: every capacitor from 0 V, 10 periods, inputs at both ends of the range
.include corner.inc
.options method=gear reltol=1e-4
.param vcm=0.9 vr=1.05

.include ../../build/xschem/boot_switch.spice
.include ../../build/xschem/flip_switches.spice

vdd vdd 0 {vsup}
vcm vcm 0 {vcm}
vvr vr 0 {vr}

* phases, period 200 ns, 1 ns edges
vp1 p1 0 pulse(0 {vsup} 0 1n 1n 96n 200n)
vp1b p1b 0 pulse({vsup} 0 0 1n 1n 96n 200n)
vp1e p1e 0 pulse(0 {vsup} 0 1n 1n 94n 200n)
vp1eb p1eb 0 pulse({vsup} 0 0 1n 1n 94n 200n)
vp2 p2 0 pulse(0 {vsup} 100n 1n 1n 96n 200n)
vp2b p2b 0 pulse({vsup} 0 100n 1n 1n 96n 200n)

* input switches into 2 pF
vinlo inlo 0 0.6
vinhi inhi 0 1.2
xlo vdd 0 p1 p1b inlo outlo boot_switch
xhi vdd 0 p1 p1b inhi outhi boot_switch
clo outlo 0 2p
chi outhi 0 2p

* flip switches from outputs at the range ends into 2 pF, reset switches on the booster
voutp outp 0 1.2
voutn outn 0 0.6
xflip vdd 0 p2 p2b p1e p1eb vcm outp outn botp botn topp topn vr vr flip_switches
cbotp botp 0 2p
cbotn botn 0 2p
ctopp topp 0 2p
ctopn topn 0 2p

.control
save vdd vcm vr p1 p1b p1e p1eb p2 p2b inlo inhi outlo outhi outp outn botp botn topp topn
+ xlo.gate xhi.gate xflip.xflipp.gate xflip.xflipn.gate xflip.reset_gate xflip.short_gate
+ xlo.boostb xlo.boost_on xlo.ctop xlo.cbot xlo.pgate xlo.gdis
+ xhi.boostb xhi.boost_on xhi.ctop xhi.cbot xhi.pgate xhi.gdis
+ xflip.xflipp.boostb xflip.xflipp.boost_on xflip.xflipp.ctop xflip.xflipp.cbot xflip.xflipp.pgate xflip.xflipp.gdis
+ xflip.xflipn.boostb xflip.xflipn.boost_on xflip.xflipn.ctop xflip.xflipn.cbot xflip.xflipn.pgate xflip.xflipn.gdis
+ xflip.xreset.boostb xflip.xreset.boost_on xflip.xreset.ctop xflip.xreset.cbot xflip.xreset.pgate xflip.xreset.gdis
tran 0.1n 2u 0 0.2n uic
define mx(a, b) (a + b + abs(a - b)) / 2
define peak(d, g, s) vecmax(mx(mx(abs(g - s), abs(g - d)), abs(d - s)))
let vsup = vecmax(v(vdd))

* per device, the peak of |Vgs|, |Vgd| and |Vds| in each bootstrap cell
set cells = ( xlo xhi xflip.xflipp xflip.xflipn xflip.xreset )
set ins = ( inlo inhi outp outn vr )
set outs = ( outlo outhi botp botn 0 )
set clks = ( p1 p1 p2 p2 p1e )
set clkbs = ( p1b p1b p2b p2b p1eb )
set gates = ( xlo.gate xhi.gate xflip.xflipp.gate xflip.xflipn.gate xflip.reset_gate )
foreach device m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13
  let {$device} = vector(5) * 0
end
let k = 0
foreach x $cells
  let n = k + 1
  set in = $ins[$&n]
  set out = $outs[$&n]
  set clk = $clks[$&n]
  set clkb = $clkbs[$&n]
  set gate = $gates[$&n]
  let m1[k] = peak(v(vdd), v({$x}.boostb), v({$x}.boost_on))
  let m2[k] = peak(v(vdd), v({$x}.boost_on), v({$x}.boostb))
  let m3[k] = peak(v(vdd), v({$x}.boostb), v({$x}.ctop))
  let m4[k] = peak(v({$x}.pgate), v({$gate}), v({$x}.ctop))
  let m5[k] = peak(v({$x}.pgate), v({$clk}), v({$x}.cbot))
  let m6[k] = peak(v({$in}), v({$clk}), v({$x}.cbot))
  let m7[k] = peak(v({$gate}), v(vdd), v({$x}.gdis))
  let m8[k] = peak(v({$gate}), v({$x}.pgate), v({$x}.ctop))
  let m9[k] = peak(v({$x}.cbot), v({$gate}), v({$in}))
  let m10[k] = peak(v({$x}.gdis), v({$clkb}), 0)
  let m12[k] = peak(v({$x}.cbot), v({$clkb}), 0)
  let m13[k] = peak(v({$x}.pgate), v({$gate}), v({$x}.cbot))
  if k < 4
    let m11[k] = peak(v({$out}), v({$gate}), v({$in}))
  end
  let k = k + 1
end

* switches on the booster's gate line
let mtopp = peak(v(topp), v(xflip.reset_gate), v(vr))
let mtopn = peak(v(topn), v(xflip.reset_gate), v(vr))
let mshort = peak(v(outp), v(xflip.short_gate), v(outn))

echo "peak device voltage in mV, limit vdd + 100 mV"
echo "device  in_0.6  in_1.2  flip_1.2  flip_0.6  booster (no M11)"
let worst = 0
foreach device m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13
  let mv = floor({$device} * 1000 + 0.5)
  let worst = mx(worst, vecmax({$device}))
  echo $device $&mv
end
foreach device mtopp mtopn mshort
  let mv = floor({$device} * 1000 + 0.5)
  let worst = mx(worst, {$device})
  echo "$device  booster line  $&mv"
end
let excess = floor((worst - vsup) * 1000 + 0.5)
echo "limit   $&vsup V + 100 mV"
echo "excess_mv = $&excess"
.endc
.end
