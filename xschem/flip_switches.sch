v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=p2}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=p2b}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=p1e}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=p1eb}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=outp}
C {devices/iopin.sym} -600 -240 0 0 {name=p9 lab=outn}
C {devices/iopin.sym} -600 -220 0 0 {name=p10 lab=botp}
C {devices/iopin.sym} -600 -200 0 0 {name=p11 lab=botn}
C {devices/iopin.sym} -600 -180 0 0 {name=p12 lab=topp}
C {devices/iopin.sym} -600 -160 0 0 {name=p13 lab=topn}
C {devices/ipin.sym} -600 -140 0 0 {name=p14 lab=vr}
C {devices/ipin.sym} -600 -120 0 0 {name=p15 lab=vrb}
T {flip switches on p2, in on the OTA side} -200 -480 0 0 0.3 0.3 {}
C {boot_switch.sym} 0 -340 0 0 {name=xflipp}
N -100 -390 -130 -390 {lab=vdd}
C {devices/lab_pin.sym} -130 -390 0 0 {name=l14 sig_type=std_logic lab=vdd}
N -100 -370 -130 -370 {lab=vss}
C {devices/lab_pin.sym} -130 -370 0 0 {name=l15 sig_type=std_logic lab=vss}
N -100 -350 -130 -350 {lab=p2}
C {devices/lab_pin.sym} -130 -350 0 0 {name=l16 sig_type=std_logic lab=p2}
N -100 -330 -130 -330 {lab=p2b}
C {devices/lab_pin.sym} -130 -330 0 0 {name=l17 sig_type=std_logic lab=p2b}
N -100 -310 -130 -310 {lab=outp}
C {devices/lab_pin.sym} -130 -310 0 0 {name=l18 sig_type=std_logic lab=outp}
N -100 -290 -130 -290 {lab=botp}
C {devices/lab_pin.sym} -130 -290 0 0 {name=l19 sig_type=std_logic lab=botp}
C {boot_switch.sym} 0 -160 0 0 {name=xflipn}
N -100 -210 -130 -210 {lab=vdd}
C {devices/lab_pin.sym} -130 -210 0 0 {name=l20 sig_type=std_logic lab=vdd}
N -100 -190 -130 -190 {lab=vss}
C {devices/lab_pin.sym} -130 -190 0 0 {name=l21 sig_type=std_logic lab=vss}
N -100 -170 -130 -170 {lab=p2}
C {devices/lab_pin.sym} -130 -170 0 0 {name=l22 sig_type=std_logic lab=p2}
N -100 -150 -130 -150 {lab=p2b}
C {devices/lab_pin.sym} -130 -150 0 0 {name=l23 sig_type=std_logic lab=p2b}
N -100 -130 -130 -130 {lab=outn}
C {devices/lab_pin.sym} -130 -130 0 0 {name=l24 sig_type=std_logic lab=outn}
N -100 -110 -130 -110 {lab=botn}
C {devices/lab_pin.sym} -130 -110 0 0 {name=l25 sig_type=std_logic lab=botn}
T {summing-node resets on p1e, gates boosted on the copy of vr} -200 -60 0 0 0.3 0.3 {}
C {gate_booster.sym} 0 60 0 0 {name=xreset}
N -100 10 -130 10 {lab=vdd}
C {devices/lab_pin.sym} -130 10 0 0 {name=l26 sig_type=std_logic lab=vdd}
N -100 30 -130 30 {lab=vss}
C {devices/lab_pin.sym} -130 30 0 0 {name=l27 sig_type=std_logic lab=vss}
N -100 50 -130 50 {lab=p1e}
C {devices/lab_pin.sym} -130 50 0 0 {name=l28 sig_type=std_logic lab=p1e}
N -100 70 -130 70 {lab=p1eb}
C {devices/lab_pin.sym} -130 70 0 0 {name=l29 sig_type=std_logic lab=p1eb}
N -100 90 -130 90 {lab=vrb}
C {devices/lab_pin.sym} -130 90 0 0 {name=l30 sig_type=std_logic lab=vrb}
N -100 110 -130 110 {lab=reset_gate}
C {devices/lab_pin.sym} -130 110 0 0 {name=l31 sig_type=std_logic lab=reset_gate}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=Mtopp
L=0.15
W=10
nf=2
mult=1
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 420 30 420 10 {lab=topp}
C {devices/lab_pin.sym} 420 10 0 1 {name=l32 sig_type=std_logic lab=topp}
N 420 90 420 110 {lab=vr}
C {devices/lab_pin.sym} 420 110 0 1 {name=l33 sig_type=std_logic lab=vr}
N 380 60 360 60 {lab=reset_gate}
C {devices/lab_pin.sym} 360 60 0 0 {name=l34 sig_type=std_logic lab=reset_gate}
N 420 60 440 60 {lab=vss}
C {devices/lab_pin.sym} 440 60 0 1 {name=l35 sig_type=std_logic lab=vss}
T {at vr, under 200 ohm at ss_cold} 360 122 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 60 0 0 {name=Mtopn
L=0.15
W=10
nf=2
mult=1
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 770 30 770 10 {lab=topn}
C {devices/lab_pin.sym} 770 10 0 1 {name=l36 sig_type=std_logic lab=topn}
N 770 90 770 110 {lab=vr}
C {devices/lab_pin.sym} 770 110 0 1 {name=l37 sig_type=std_logic lab=vr}
N 730 60 710 60 {lab=reset_gate}
C {devices/lab_pin.sym} 710 60 0 0 {name=l38 sig_type=std_logic lab=reset_gate}
N 770 60 790 60 {lab=vss}
C {devices/lab_pin.sym} 790 60 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=Mshort
L=0.15
W=6
nf=1
mult=1
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1120 30 1120 10 {lab=outp}
C {devices/lab_pin.sym} 1120 10 0 1 {name=l40 sig_type=std_logic lab=outp}
N 1120 90 1120 110 {lab=outn}
C {devices/lab_pin.sym} 1120 110 0 1 {name=l41 sig_type=std_logic lab=outn}
N 1080 60 1060 60 {lab=short_gate}
C {devices/lab_pin.sym} 1060 60 0 0 {name=l42 sig_type=std_logic lab=short_gate}
N 1120 60 1140 60 {lab=vss}
C {devices/lab_pin.sym} 1140 60 0 1 {name=l43 sig_type=std_logic lab=vss}
T {output short} 1060 122 0 0 0.2 0.2 {}
T {output short on p1e, gate boosted on vcm} -200 240 0 0 0.3 0.3 {}
T {c3_width 13 for 6 um of gate: k = 0.86 at ss_cold, under 1 - 0.2 V / vdd} -200 440 0 0 0.2 0.2 {}
C {gate_booster.sym} 0 360 0 0 {name=xshort c3_width=13}
N -100 310 -130 310 {lab=vdd}
C {devices/lab_pin.sym} -130 310 0 0 {name=l44 sig_type=std_logic lab=vdd}
N -100 330 -130 330 {lab=vss}
C {devices/lab_pin.sym} -130 330 0 0 {name=l45 sig_type=std_logic lab=vss}
N -100 350 -130 350 {lab=p1e}
C {devices/lab_pin.sym} -130 350 0 0 {name=l46 sig_type=std_logic lab=p1e}
N -100 370 -130 370 {lab=p1eb}
C {devices/lab_pin.sym} -130 370 0 0 {name=l47 sig_type=std_logic lab=p1eb}
N -100 390 -130 390 {lab=vcm}
C {devices/lab_pin.sym} -130 390 0 0 {name=l48 sig_type=std_logic lab=vcm}
N -100 410 -130 410 {lab=short_gate}
C {devices/lab_pin.sym} -130 410 0 0 {name=l49 sig_type=std_logic lab=short_gate}
