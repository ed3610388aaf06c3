v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=p1e}
C {iopin.sym} -300 120 0 0 {name=p4 lab=p1eb}
C {iopin.sym} -300 160 0 0 {name=p5 lab=p2}
C {iopin.sym} -300 200 0 0 {name=p6 lab=p2b}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vcm}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vbcm}
C {iopin.sym} -300 320 0 0 {name=p9 lab=outp}
C {iopin.sym} -300 360 0 0 {name=p10 lab=outn}
C {iopin.sym} -300 400 0 0 {name=p11 lab=cmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=14.14 L=14.14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=outp}
T {sense, 400f. The cmfb node floats in hold, so a step from its track level reaches the outputs times 1 + Cg/Cs, with about 0.3p of sink gates as Cg} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=C2 model=cap_mim_m3_1 W=14.14 L=14.14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l3 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 0 250 0 1 {name=l4 sig_type=std_logic lab=outn}
T {sense} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l5 sig_type=std_logic lab=bp}
C {lab_pin.sym} 0 470 0 1 {name=l6 sig_type=std_logic lab=ap}
T {refresh, 1p, beats sense plus sink gates} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l7 sig_type=std_logic lab=bn}
C {lab_pin.sym} 0 690 0 1 {name=l8 sig_type=std_logic lab=an}
T {refresh} 40 700 0 0 0.2 0.2 {}
C {gate_booster.sym} 0 880 0 0 {name=x1 c3_width=9.5}
C {lab_pin.sym} -100 830 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 850 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 870 0 0 {name=l11 sig_type=std_logic lab=p1e}
C {lab_pin.sym} -100 890 0 0 {name=l12 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} -100 910 0 0 {name=l13 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -100 930 0 0 {name=l14 sig_type=std_logic lab=g1}
T {track line, c3_width 9.5 for k = 0.73 at ss_cold: the cmfb node starts near 0.5 V} 60 940 0 0 0.2 0.2 {}
C {gate_booster.sym} 320 0 0 0 {name=x2 c3_width=11}
C {lab_pin.sym} 220 -50 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -10 0 0 {name=l17 sig_type=std_logic lab=p2}
C {lab_pin.sym} 220 10 0 0 {name=l18 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 220 30 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 50 0 0 {name=l20 sig_type=std_logic lab=g2}
T {hold line, c3_width 11 for k = 0.79 at ss_cold} 380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=M1
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 220 0 0 {name=l22 sig_type=std_logic lab=g1}
C {lab_pin.sym} 340 220 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 250 0 1 {name=l24 sig_type=std_logic lab=ap}
T {boosted, terminals near vcm} 380 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=M2
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 440 0 0 {name=l26 sig_type=std_logic lab=g1}
C {lab_pin.sym} 340 440 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 470 0 1 {name=l28 sig_type=std_logic lab=an}
T {boosted} 380 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=M3
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l29 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 300 660 0 0 {name=l30 sig_type=std_logic lab=g1}
C {lab_pin.sym} 340 660 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 690 0 1 {name=l32 sig_type=std_logic lab=bp}
T {boosted, vbcm above 0.7 v keeps vgs under vdd} 380 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 880 0 0 {name=M4
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 340 850 0 1 {name=l33 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 300 880 0 0 {name=l34 sig_type=std_logic lab=g1}
C {lab_pin.sym} 340 880 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 910 0 1 {name=l36 sig_type=std_logic lab=bn}
T {boosted} 380 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M5
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l37 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 0 0 0 {name=l38 sig_type=std_logic lab=g2}
C {lab_pin.sym} 660 0 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 30 0 1 {name=l40 sig_type=std_logic lab=ap}
T {boosted} 700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=M6
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l41 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 220 0 0 {name=l42 sig_type=std_logic lab=g2}
C {lab_pin.sym} 660 220 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 250 0 1 {name=l44 sig_type=std_logic lab=an}
T {boosted} 700 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=M7
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l45 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 620 440 0 0 {name=l46 sig_type=std_logic lab=g2}
C {lab_pin.sym} 660 440 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 470 0 1 {name=l48 sig_type=std_logic lab=bp}
T {boosted} 700 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 660 0 0 {name=M8
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l49 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 620 660 0 0 {name=l50 sig_type=std_logic lab=g2}
C {lab_pin.sym} 660 660 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 690 0 1 {name=l52 sig_type=std_logic lab=bn}
T {boosted} 700 700 0 0 0.2 0.2 {}
C {capa.sym} 640 880 0 0 {name=cwire_ap
m=1
value=30f}
C {lab_pin.sym} 640 850 0 1 {name=l53 sig_type=std_logic lab=ap}
C {lab_pin.sym} 640 910 0 1 {name=l54 sig_type=std_logic lab=vss}
T {wire estimate} 680 920 0 0 0.2 0.2 {}
C {capa.sym} 960 0 0 0 {name=cwire_an
m=1
value=30f}
C {lab_pin.sym} 960 -30 0 1 {name=l55 sig_type=std_logic lab=an}
C {lab_pin.sym} 960 30 0 1 {name=l56 sig_type=std_logic lab=vss}
T {wire estimate} 1000 40 0 0 0.2 0.2 {}
C {capa.sym} 960 220 0 0 {name=cwire_outp
m=1
value=30f}
C {lab_pin.sym} 960 190 0 1 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 960 250 0 1 {name=l58 sig_type=std_logic lab=vss}
T {wire estimate} 1000 260 0 0 0.2 0.2 {}
C {capa.sym} 960 440 0 0 {name=cwire_outn
m=1
value=30f}
C {lab_pin.sym} 960 410 0 1 {name=l59 sig_type=std_logic lab=outn}
C {lab_pin.sym} 960 470 0 1 {name=l60 sig_type=std_logic lab=vss}
T {wire estimate} 1000 480 0 0 0.2 0.2 {}
C {capa.sym} 960 660 0 0 {name=cwire_g1
m=1
value=10f}
C {lab_pin.sym} 960 630 0 1 {name=l61 sig_type=std_logic lab=g1}
C {lab_pin.sym} 960 690 0 1 {name=l62 sig_type=std_logic lab=vss}
T {wire estimate} 1000 700 0 0 0.2 0.2 {}
C {capa.sym} 960 880 0 0 {name=cwire_g2
m=1
value=10f}
C {lab_pin.sym} 960 850 0 1 {name=l63 sig_type=std_logic lab=g2}
C {lab_pin.sym} 960 910 0 1 {name=l64 sig_type=std_logic lab=vss}
T {wire estimate} 1000 920 0 0 0.2 0.2 {}
