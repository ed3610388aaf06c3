* ota hold noise, flip switches as noiseless resistors
.include corner.inc
.param vcm=0.9

.include ../../build/xschem/ota.spice
.include ../../build/xschem/bias.spice

* the noise limit holds at 85 c in every process corner, so the temperature is fixed here
.options temp=85

vdd vdd 0 {vsup}
vcm vcm 0 {vcm}
xbias vdd 0 nbias vbcm ncas pcas vr vrb bias
xota vdd 0 sumn sump outp outn cmr nbias 0 ncas pcas vdd vcm ota

* flip path, sample caps, summing-node parasitics, load
rflipp outp botp 150 noisy=0
rflipn outn botn 150 noisy=0
xcsp sump botp sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1
xcsn sumn botn sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1
cpp sump 0 0.3p
cpn sumn 0 0.3p
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62 MF=1 m=1
xcsensp cmr outp sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1 m=1
xcsensn cmr outn sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1 m=1

* dc paths, bench only, noiseless and acting below 100 hz
rdcp1 sump vr 1g noisy=0
rdcp2 sump botp 1g noisy=0
rdcn1 sumn vr 1g noisy=0
rdcn2 sumn botn 1g noisy=0
ecm ecm 0 vol='(v(outp)+v(outn))/2 - v(vcm) + v(vbcm)'
rdcc cmr ecm 1g noisy=0

* noise source for the analysis only
vin vin 0 dc 0 ac 1

.control
op
echo "op outp $&v(outp) outn $&v(outn) x1 $&v(xota.x1n) cmfb $&v(cmr) tail $&v(xota.sp)"
noise v(outp,outn) vin dec 40 1 10g 1
setplot noise2
let total = onoise_total*1e6
echo "ota_noise_uvrms = $&total"

* five largest device shares, each side counted on its own
set devices = ( xm1 xm2 xm5 xm10 xm8 xm9 xm3 xm4 xm13 xm14 xm6 xm7 xr1 xr2 xr3 xr4 )
let share = vector(16)
let index = 0
foreach device xm1 xm2 xm5 xm10 xm8 xm9
  let share[index] = onoise_total.m.xota.{$device}.msky130_fd_pr__nfet_01v8*1e6
  let index = index + 1
end
foreach device xm3 xm4 xm13 xm14 xm6 xm7
  let share[index] = onoise_total.m.xota.{$device}.msky130_fd_pr__pfet_01v8*1e6
  let index = index + 1
end
foreach device xr1 xr2 xr3 xr4
  let share[index] = sqrt(onoise_total_r.xota.{$device}.rbody^2 + onoise_total_r.xota.{$device}.rhead^2)*1e6
  let index = index + 1
end
let rank = 0
while rank < 5
  let peak = vecmax(share)
  let index = 0
  let found = 0
  foreach device $devices
    if found = 0
      if share[index] = peak
        echo "share $device $&peak uv rms"
        let share[index] = -1
        let found = 1
      end
    end
    let index = index + 1
  end
  let rank = rank + 1
end
.endc
.end
