* switch on-resistance, 10 mV across each switch
.include corner.inc
.options method=gear reltol=1e-4
.param vcm=0.9 ripple=0.05
* vr above its highest level over the corners, where the reset switch has the least drive
.param vr=1.1

.include ../../build/xschem/boot_switch.spice
.include ../../build/xschem/flip_switches.spice

vdd vdd 0 {vsup}
vcm vcm 0 {vcm}

* every switch on the same phase: the first high phase primes the doublers,
* the low phase charges the battery capacitors, and the second high phase is measured
von on 0 pulse(0 {vsup} 0 1n 1n 96n 200n)
vonb onb 0 pulse({vsup} 0 0 1n 1n 96n 200n)

* input switches, named by their input level
.subckt input vdd on onb params: level=0.9
vin in 0 {level}
vout out 0 {level + 0.01}
x1 vdd 0 on onb in out boot_switch
.ends
xin06 vdd on onb input level=0.6
xin07 vdd on onb input level=0.7
xin08 vdd on onb input level=0.8
xin09 vdd on onb input level=0.9
xin10 vdd on onb input level=1.0
xin11 vdd on onb input level=1.1
xin12 vdd on onb input level=1.2

* flip switches at outp and outn, reset switches at the summing nodes and across the outputs
.subckt flip vdd vcm on onb params: levelp=0.9 leveln=0.9
voutp outp 0 {levelp}
voutn outn 0 {leveln}
vbotp botp 0 {levelp + 0.01}
vbotn botn 0 {leveln + 0.01}
vtopp topp 0 {vr + 0.01}
vtopn topn 0 {vr + 0.01}
vvr vrlevel 0 {vr}
x1 vdd 0 on onb on onb vcm outp outn botp botn topp topn vrlevel vrlevel flip_switches
.ends
xf0 vdd vcm on onb flip levelp=0.6 leveln=0.7
xf1 vdd vcm on onb flip levelp=0.8 leveln=0.9
xf2 vdd vcm on onb flip levelp=1.0 leveln=1.1
* outputs at vcm + 0.3 and vcm - 0.3 as the output short closes
xf3 vdd vcm on onb flip levelp={vcm + 0.3} leveln={vcm - 0.3}

* summing-node switch with vdd and the p1e high level moved by half the ripple either way
vddlo vddlo 0 {vsup - ripple/2}
vddhi vddhi 0 {vsup + ripple/2}
vonlo onlo 0 pulse(0 {vsup - ripple/2} 0 1n 1n 96n 200n)
vonblo onblo 0 pulse({vsup - ripple/2} 0 0 1n 1n 96n 200n)
vonhi onhi 0 pulse(0 {vsup + ripple/2} 0 1n 1n 96n 200n)
vonbhi onbhi 0 pulse({vsup + ripple/2} 0 0 1n 1n 96n 200n)
xflo vddlo vcm onlo onblo flip levelp={vcm + 0.01} leveln={vcm}
xfhi vddhi vcm onhi onbhi flip levelp={vcm + 0.01} leveln={vcm}

.control
save i(v.xin06.vout) i(v.xin07.vout) i(v.xin08.vout) i(v.xin09.vout) i(v.xin10.vout) i(v.xin11.vout) i(v.xin12.vout)
+ i(v.xf0.vbotp) i(v.xf0.vbotn) i(v.xf1.vbotp) i(v.xf1.vbotn) i(v.xf2.vbotp) i(v.xf2.vbotn) i(v.xf3.vbotp)
+ i(v.xf0.vtopp) i(v.xf3.voutp) i(v.xflo.vtopp) i(v.xfhi.vtopp)
tran 1n 300n uic
linearize

let window = (time ge 250n) and (time le 290n)
define ohms(volts, current, window) volts * mean(window) / abs(mean(current * window))

echo "switch    level_v   ohms   limit_ohms"
let worst_input = 0
set levels = ( 0.6 0.7 0.8 0.9 1.0 1.1 1.2 )
let k = 1
foreach level 06 07 08 09 10 11 12
  let r = ohms(0.01, i(v.xin{$level}.vout), window)
  let worst_input = (worst_input + r + abs(worst_input - r)) / 2
  echo "input     $levels[$&k]       $&r   150"
  let k = k + 1
end
let worst_flip = 0
let k = 1
foreach side xf0.vbotp xf0.vbotn xf1.vbotp xf1.vbotn xf2.vbotp xf2.vbotn xf3.vbotp
  let r = ohms(0.01, i(v.{$side}), window)
  let worst_flip = (worst_flip + r + abs(worst_flip - r)) / 2
  echo "flip      $levels[$&k]       $&r   500"
  let k = k + 1
end
let worst_sum = ohms(0.01, i(v.xf0.vtopp), window)
echo "summing   vr        $&worst_sum   200"
let worst_short = ohms(0.6, i(v.xf3.voutp), window)
echo "short     vcm+-0.3  $&worst_short   500"
let swing = abs(ohms(0.01, i(v.xflo.vtopp), window) - ohms(0.01, i(v.xfhi.vtopp), window))
echo "summing   ripple    $&swing   20 (resistance change over 50 mVpp on vdd)"

echo "ron_max_input = $&worst_input"
echo "ron_max_flip = $&worst_flip"
echo "ron_max_sum = $&worst_sum"
echo "ron_max_short = $&worst_short"
.endc
.end
