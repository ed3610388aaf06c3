v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -300 160 0 0 {name=p5 lab=outp}
C {iopin.sym} -300 200 0 0 {name=p6 lab=outn}
C {iopin.sym} -300 240 0 0 {name=p7 lab=cmfb}
C {iopin.sym} -300 280 0 0 {name=p8 lab=nbias}
C {iopin.sym} -300 320 0 0 {name=p9 lab=p1e}
C {iopin.sym} -300 360 0 0 {name=p10 lab=ncas}
C {iopin.sym} -300 400 0 0 {name=p11 lab=pcas}
C {iopin.sym} -300 440 0 0 {name=p12 lab=p1eb}
C {iopin.sym} -300 480 0 0 {name=p13 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=154
L=0.9
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=x1n}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=sp}
T {input pair, 11 units of 14/0.9, weak inversion; 0.9 long for the gain at the top of the span at ss_cold} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2
W=154
L=0.9
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 340 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 30 0 1 {name=l8 sig_type=std_logic lab=sp}
T {input pair} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M5
W=176
L=1
nf=22
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 660 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 30 0 1 {name=l12 sig_type=std_logic lab=vss}
T {short tail, 22 units of the 8/1 reference: gm of the pair against its noise, and slew into the 7.4p miller capacitors} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M10
W=176
L=0.5
nf=22
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=sp}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 980 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 30 0 1 {name=l16 sig_type=std_logic lab=tail}
T {tail cascode} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M3
W=154
L=0.25
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1300 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 30 0 1 {name=l20 sig_type=std_logic lab=an}
T {load, 11 units of 14/0.25, one per pair unit; short for a low vsg, so x1 stays above 0.5 v at ss_cold} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M4
W=154
L=0.25
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l22 sig_type=std_logic lab=ld}
C {lab_pin.sym} 20 220 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l24 sig_type=std_logic lab=ap}
T {load} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 220 0 0 {name=M13
W=154
L=0.25
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l25 sig_type=std_logic lab=an}
C {lab_pin.sym} 300 220 0 0 {name=l26 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 340 220 0 1 {name=l27 sig_type=std_logic lab=an}
C {lab_pin.sym} 340 250 0 1 {name=l28 sig_type=std_logic lab=x1n}
T {load cascode in its own well, raises the first-stage gain} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 220 0 0 {name=M14
W=154
L=0.25
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l29 sig_type=std_logic lab=ap}
C {lab_pin.sym} 620 220 0 0 {name=l30 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 660 220 0 1 {name=l31 sig_type=std_logic lab=ap}
C {lab_pin.sym} 660 250 0 1 {name=l32 sig_type=std_logic lab=x1p}
T {load cascode} 680 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 220 0 0 {name=R1
W=0.35
L=403
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 190 0 1 {name=l33 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 960 250 0 1 {name=l34 sig_type=std_logic lab=ld}
C {lab_pin.sym} 940 220 0 0 {name=l35 sig_type=std_logic lab=vss}
T {first-stage cm sense} 1000 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 220 0 0 {name=R2
W=0.35
L=403
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 190 0 1 {name=l36 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1280 250 0 1 {name=l37 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1260 220 0 0 {name=l38 sig_type=std_logic lab=vss}
T {first-stage cm sense} 1320 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l39 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 0 470 0 1 {name=l40 sig_type=std_logic lab=ld}
T {bypass, cm loop phase} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 440 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l41 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 320 470 0 1 {name=l42 sig_type=std_logic lab=ld}
T {bypass, cm loop phase} 360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 440 0 0 {name=M6
W=280
L=0.25
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 440 0 0 {name=l44 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 660 440 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 470 0 1 {name=l46 sig_type=std_logic lab=outp}
T {second stage, 20 load units} 680 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 440 0 0 {name=M7
W=280
L=0.25
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 440 0 0 {name=l48 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 980 440 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 470 0 1 {name=l50 sig_type=std_logic lab=outn}
T {second stage} 1000 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=M8
W=20
L=1.5
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 440 0 0 {name=l52 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1300 440 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 470 0 1 {name=l54 sig_type=std_logic lab=vss}
T {sink, cmfb input, 20 units of 1/1.5; low w/l for a low gm8 against gm6, short so the gate area does not swamp the cmfb sense capacitors and the sinks keep their headroom at ss_hot} 1320 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M9
W=20
L=1.5
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l55 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 660 0 0 {name=l56 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 20 660 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 690 0 1 {name=l58 sig_type=std_logic lab=vss}
T {sink} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 660 0 0 {name=R3
W=5.73
L=4.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 630 0 1 {name=l59 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 320 690 0 1 {name=l60 sig_type=std_logic lab=zp}
C {lab_pin.sym} 300 660 0 0 {name=l61 sig_type=std_logic lab=vss}
T {rz, about 300 ohm on the kit's 5.73 width; less raises the hold noise, 500 ohm too} 360 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 660 0 0 {name=R4
W=5.73
L=4.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 630 0 1 {name=l62 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 640 690 0 1 {name=l63 sig_type=std_logic lab=zn}
C {lab_pin.sym} 620 660 0 0 {name=l64 sig_type=std_logic lab=vss}
T {rz} 680 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 660 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 630 0 1 {name=l65 sig_type=std_logic lab=zp}
C {lab_pin.sym} 960 690 0 1 {name=l66 sig_type=std_logic lab=outp}
T {miller, four 30 um units a side (the kit's largest cell), 7.4p against the first stage's noise} 1000 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 660 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l67 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1280 690 0 1 {name=l68 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 1 {name=l69 sig_type=std_logic lab=zn}
C {lab_pin.sym} 0 910 0 1 {name=l70 sig_type=std_logic lab=outn}
T {miller} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 880 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 850 0 1 {name=l71 sig_type=std_logic lab=zn}
C {lab_pin.sym} 320 910 0 1 {name=l72 sig_type=std_logic lab=outn}
C {capa.sym} 640 880 0 0 {name=cwire_outp
m=1
value=50f}
C {lab_pin.sym} 640 850 0 1 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 640 910 0 1 {name=l74 sig_type=std_logic lab=vss}
T {output wire 20f plus compensation bottom plates 30f} 680 920 0 0 0.2 0.2 {}
C {capa.sym} 960 880 0 0 {name=cwire_outn
m=1
value=50f}
C {lab_pin.sym} 960 850 0 1 {name=l75 sig_type=std_logic lab=outn}
C {lab_pin.sym} 960 910 0 1 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 1280 880 0 0 {name=cwire_ld
m=1
value=30f}
C {lab_pin.sym} 1280 850 0 1 {name=l77 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1280 910 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M12
W=4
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
C {lab_pin.sym} 20 1070 0 1 {name=l79 sig_type=std_logic lab=x1n}
C {lab_pin.sym} -20 1100 0 0 {name=l80 sig_type=std_logic lab=reset_gate}
C {lab_pin.sym} 20 1100 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1130 0 1 {name=l82 sig_type=std_logic lab=x1p}
T {first-stage reset in track, on a boosted gate: x1 sits one load vsg below vdd, up to 1.2 v at 1.98 v and 85 c, where p1e alone leaves no overdrive} 40 1140 0 0 0.2 0.2 {}
C {gate_booster.sym} 420 1100 0 0 {name=xreset c3_width=10.5}
C {lab_pin.sym} 320 1050 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1070 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1090 0 0 {name=l85 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 320 1110 0 0 {name=l86 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 320 1130 0 0 {name=l87 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 1150 0 0 {name=l88 sig_type=std_logic lab=reset_gate}
T {riding on vcm; c3_width 10.5 for k near 0.69 drawn with the mim low: the gate stays 0.2 v over the threshold at 1.98 v and 85 c, and within vdd + 0.1 v of x1 at 1.62 v and -40 c with the mim high} 340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1360 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1330 0 1 {name=l201 sig_type=std_logic lab=zp}
C {lab_pin.sym} 0 1390 0 1 {name=l202 sig_type=std_logic lab=outp}
T {miller} 40 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1360 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 1330 0 1 {name=l203 sig_type=std_logic lab=zp}
C {lab_pin.sym} 320 1390 0 1 {name=l204 sig_type=std_logic lab=outp}
T {miller} 360 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1360 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 1330 0 1 {name=l205 sig_type=std_logic lab=zn}
C {lab_pin.sym} 640 1390 0 1 {name=l206 sig_type=std_logic lab=outn}
T {miller} 680 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1360 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 1330 0 1 {name=l207 sig_type=std_logic lab=zn}
C {lab_pin.sym} 960 1390 0 1 {name=l208 sig_type=std_logic lab=outn}
T {miller} 1000 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1580 0 0 {name=C11 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1550 0 1 {name=l209 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 1610 0 1 {name=l210 sig_type=std_logic lab=vss}
T {output load, 1.5p (27 um cell): the second stage's noise falls with its load, and the settling holds} 40 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1580 0 0 {name=C12 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 1550 0 1 {name=l211 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 1610 0 1 {name=l212 sig_type=std_logic lab=vss}
T {output load} 360 1620 0 0 0.2 0.2 {}
