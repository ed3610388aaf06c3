* charge-sharing ratio of every gate booster on its own line
.include corner.inc
.options method=gear reltol=1e-4
.param vcm=0.9 vr=1.05 vbcm=0.75 vcmfb=0.77

.include ../../build/xschem/flip_switches.spice
.include ../../build/xschem/cmfb.spice

vdd vdd 0 {vsup}
vcm vcm 0 {vcm}
vvr vr 0 {vr}
vvbcm vbcm 0 {vbcm}
vcmfb cmfb 0 {vcmfb}

* phases, period 200 ns, 1 ns edges
vp1e p1e 0 pulse(0 {vsup} 0 1n 1n 94n 200n)
vp1eb p1eb 0 pulse({vsup} 0 0 1n 1n 94n 200n)
vp2 p2 0 pulse(0 {vsup} 100n 1n 1n 96n 200n)
vp2b p2b 0 pulse({vsup} 0 100n 1n 1n 96n 200n)

* every switch terminal held where the line meets it in track or hold
voutp outp 0 {vcm + 0.3}
voutn outn 0 {vcm - 0.3}
vbotp botp 0 {vcm + 0.3}
vbotn botn 0 {vcm - 0.3}
vtopp topp 0 {vr}
vtopn topn 0 {vr}
xflip vdd 0 p2 p2b p1e p1eb vcm outp outn botp botn topp topn vr vr flip_switches
xcmfb vdd 0 p1e p1eb p2 p2b vcm vbcm outp outn cmfb cmfb

.control
save vdd xflip.reset_gate xflip.short_gate xcmfb.g1 xcmfb.g2
+ xflip.xreset.ctop xflip.xreset.cbot xflip.xshort.ctop xflip.xshort.cbot
+ xcmfb.x1.ctop xcmfb.x1.cbot xcmfb.x2.ctop xcmfb.x2.cbot
tran 0.1n 800n 0 0.2n

* k is the share of the battery's voltage that the line carries above its reference once
* charge is shared, as the stress rule takes it: the line at ref + k vdd; read in the third
* period, off 1 ns before the rising edge and on 2 ns before the falling one
let rule = 1 - 0.2 / vecmax(v(vdd))
echo "line    booster        k    rule    verdict"
set names = ( reset short track hold )
set lines = ( xflip.reset_gate xflip.short_gate xcmfb.g1 xcmfb.g2 )
set cells = ( xflip.xreset xflip.xshort xcmfb.x1 xcmfb.x2 )
set offs = ( 399n 399n 399n 499n )
set ons = ( 493n 493n 493n 595n )
let worst = 0
let index = 1
foreach name $names
  set line = $lines[$&index]
  set cell = $cells[$&index]
  set off = $offs[$&index]
  set on = $ons[$&index]
  meas tran on_line find v($line) at=$on
  meas tran off_top find v({$cell}.ctop) at=$off
  meas tran off_bottom find v({$cell}.cbot) at=$off
  meas tran on_bottom find v({$cell}.cbot) at=$on
  let k = (on_line - on_bottom) / (off_top - off_bottom)
  let worst = (worst + k + abs(worst - k)) / 2
  set verdict = met
  if k > rule
    set verdict = over
  end
  echo "$name   $cell   $&k   $&rule   $verdict"
  echo "k_$name = $&k"
  let index = index + 1
end
echo "k_max = $&worst"
echo "k_rule = $&rule"
.endc
.end
