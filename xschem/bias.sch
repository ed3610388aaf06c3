v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=nbias}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vbcm}
C {iopin.sym} -300 160 0 0 {name=p5 lab=ncas}
C {iopin.sym} -300 200 0 0 {name=p6 lab=pcas}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vr}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vrb}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=8
L=1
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=vss}
T {unit, iref} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2
W=32
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 30 0 1 {name=l8 sig_type=std_logic lab=src}
T {k = 4} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R1
W=1.41
L=23.01
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 -30 0 1 {name=l9 sig_type=std_logic lab=src}
C {lab_pin.sym} 640 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {sets gm = 1/r; every resistor 1.41 wide, a width the kit draws} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M3
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 980 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=nbias}
T {mirror, long for supply rejection} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M4
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1300 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=pbias}
T {mirror} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M5
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l23 sig_type=std_logic lab=start}
T {weak pull-up, under 1 ua, 0.42 wide fails the ss model check at 85 c} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=M6
W=2
L=1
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
C {lab_pin.sym} 340 190 0 1 {name=l24 sig_type=std_logic lab=start}
C {lab_pin.sym} 300 220 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 220 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 250 0 1 {name=l27 sig_type=std_logic lab=vss}
T {pulls start low once running} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=M7
W=1
L=1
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
C {lab_pin.sym} 660 190 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 220 0 0 {name=l29 sig_type=std_logic lab=start}
C {lab_pin.sym} 660 220 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 250 0 1 {name=l31 sig_type=std_logic lab=nbias}
T {start-up kick into nbias} 680 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=M15
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 220 0 0 {name=l33 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 980 220 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 250 0 1 {name=l35 sig_type=std_logic lab=ncas}
T {cascode bias} 1000 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 220 0 0 {name=M16
W=8
L=0.5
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
C {lab_pin.sym} 1300 190 0 1 {name=l36 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1260 220 0 0 {name=l37 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1300 220 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 250 0 1 {name=l39 sig_type=std_logic lab=casrc}
T {tail cascode unit} 1320 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R2
W=1.41
L=52.63
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 410 0 1 {name=l40 sig_type=std_logic lab=casrc}
C {lab_pin.sym} 0 470 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l42 sig_type=std_logic lab=vss}
T {tail vds, tracks its vdsat} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 440 0 0 {name=M17
W=120
L=1
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 440 0 0 {name=l44 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 340 440 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 470 0 1 {name=l46 sig_type=std_logic lab=vr}
T {vr, 3 iref} 360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=M18
W=42
L=0.9
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l47 sig_type=std_logic lab=vr}
C {lab_pin.sym} 620 440 0 0 {name=l48 sig_type=std_logic lab=vr}
C {lab_pin.sym} 660 440 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 470 0 1 {name=l50 sig_type=std_logic lab=vrsrc}
T {input pair units} 680 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 440 0 0 {name=R3
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 410 0 1 {name=l51 sig_type=std_logic lab=vrsrc}
C {lab_pin.sym} 960 470 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 440 0 0 {name=l53 sig_type=std_logic lab=vss}
T {tail stack and pair headroom, short enough that the pair keeps 0.18 v at the top of the span with res low at 1.62 v} 1000 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 440 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l54 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1280 470 0 1 {name=l55 sig_type=std_logic lab=vss}
T {vr decoupling} 1320 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M19
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l57 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 660 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l59 sig_type=std_logic lab=vrb}
T {copy of vr for the reset booster} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=M20
W=14
L=0.9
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
C {lab_pin.sym} 340 630 0 1 {name=l60 sig_type=std_logic lab=vrb}
C {lab_pin.sym} 300 660 0 0 {name=l61 sig_type=std_logic lab=vrb}
C {lab_pin.sym} 340 660 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 690 0 1 {name=l63 sig_type=std_logic lab=vrbsrc}
C {sky130_fd_pr/res_high_po.sym} 640 660 0 0 {name=R4
W=1.41
L=123.9
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 630 0 1 {name=l64 sig_type=std_logic lab=vrbsrc}
C {lab_pin.sym} 640 690 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 660 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 660 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 630 0 1 {name=l67 sig_type=std_logic lab=vrb}
C {lab_pin.sym} 960 690 0 1 {name=l68 sig_type=std_logic lab=vss}
T {vrb decoupling} 1000 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 660 0 0 {name=R5
W=1.41
L=101.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 630 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 690 0 1 {name=l70 sig_type=std_logic lab=pcsrc}
C {lab_pin.sym} 1260 660 0 0 {name=l71 sig_type=std_logic lab=vss}
T {load vsd} 1320 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M21
W=14
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l72 sig_type=std_logic lab=pcsrc}
C {lab_pin.sym} -20 880 0 0 {name=l73 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 20 880 0 1 {name=l74 sig_type=std_logic lab=pcsrc}
C {lab_pin.sym} 20 910 0 1 {name=l75 sig_type=std_logic lab=pcas}
T {load cascode unit} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 880 0 0 {name=M22
W=8
L=1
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
C {lab_pin.sym} 340 850 0 1 {name=l76 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 300 880 0 0 {name=l77 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 880 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 910 0 1 {name=l79 sig_type=std_logic lab=vss}
T {iref} 360 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 880 0 0 {name=M8
W=8
L=1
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
C {lab_pin.sym} 660 850 0 1 {name=l80 sig_type=std_logic lab=reptail}
C {lab_pin.sym} 620 880 0 0 {name=l81 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 660 880 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 910 0 1 {name=l83 sig_type=std_logic lab=vss}
T {replica: tail unit} 680 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 880 0 0 {name=M23
W=8
L=0.5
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
C {lab_pin.sym} 980 850 0 1 {name=l84 sig_type=std_logic lab=rep1}
C {lab_pin.sym} 940 880 0 0 {name=l85 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 980 880 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 910 0 1 {name=l87 sig_type=std_logic lab=reptail}
T {tail cascode unit} 1000 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 880 0 0 {name=M9
W=14
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1300 850 0 1 {name=l88 sig_type=std_logic lab=repa}
C {lab_pin.sym} 1260 880 0 0 {name=l89 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1300 880 0 1 {name=l90 sig_type=std_logic lab=repa}
C {lab_pin.sym} 1300 910 0 1 {name=l91 sig_type=std_logic lab=rep1}
T {load cascode unit} 1320 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M10
W=14
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l93 sig_type=std_logic lab=rep1}
C {lab_pin.sym} 20 1100 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1130 0 1 {name=l95 sig_type=std_logic lab=repa}
T {load unit, its gate is x1 of the ota} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1100 0 0 {name=M11
W=14
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1100 0 0 {name=l97 sig_type=std_logic lab=rep1}
C {lab_pin.sym} 340 1100 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1130 0 1 {name=l99 sig_type=std_logic lab=vbcm}
T {second-stage unit} 360 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1100 0 0 {name=M24
W=0.96
L=1.5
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
C {lab_pin.sym} 660 1070 0 1 {name=l100 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 620 1100 0 0 {name=l101 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 660 1100 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1130 0 1 {name=l103 sig_type=std_logic lab=vss}
T {sink unit, 0.96 wide: 4% less than the sinks, which centres the output common mode over the corners} 680 1140 0 0 0.2 0.2 {}
