v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -540 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -500 0 0 {name=p4 lab=clkb}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=ref}
C {devices/opin.sym} -400 -460 0 0 {name=p6 lab=gate}
T {clock doubler} -60 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M1
L=0.15
W=2
nf=1
mult=1
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 -430 20 -450 {lab=vdd}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 20 -370 20 -350 {lab=boost_on}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l8 sig_type=std_logic lab=boost_on}
N -20 -400 -40 -400 {lab=boostb}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l9 sig_type=std_logic lab=boostb}
N 20 -400 40 -400 {lab=vss}
C {devices/lab_pin.sym} 40 -400 0 1 {name=l10 sig_type=std_logic lab=vss}
T {pump nodes back to vdd} -40 -338 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=M2
L=0.15
W=2
nf=1
mult=1
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 -250 20 -270 {lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 20 -190 20 -170 {lab=boostb}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l12 sig_type=std_logic lab=boostb}
N -20 -220 -40 -220 {lab=boost_on}
C {devices/lab_pin.sym} -40 -220 0 0 {name=l13 sig_type=std_logic lab=boost_on}
N 20 -220 40 -220 {lab=vss}
C {devices/lab_pin.sym} 40 -220 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=C1 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
N 300 -430 300 -450 {lab=boost_on}
C {devices/lab_pin.sym} 300 -450 0 1 {name=l15 sig_type=std_logic lab=boost_on}
N 300 -370 300 -350 {lab=clk}
C {devices/lab_pin.sym} 300 -350 0 1 {name=l16 sig_type=std_logic lab=clk}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -220 0 0 {name=C2 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
N 300 -250 300 -270 {lab=boostb}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l17 sig_type=std_logic lab=boostb}
N 300 -190 300 -170 {lab=clkb}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l18 sig_type=std_logic lab=clkb}
T {kd about 0.8} 260 -158 0 0 0.2 0.2 {}
T {battery capacitor} 640 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=M3
L=0.15
W=6
nf=2
mult=1
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 720 -430 720 -450 {lab=vdd}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 720 -370 720 -350 {lab=ctop}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l20 sig_type=std_logic lab=ctop}
N 680 -400 660 -400 {lab=boostb}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l21 sig_type=std_logic lab=boostb}
N 720 -400 740 -400 {lab=vss}
C {devices/lab_pin.sym} 740 -400 0 1 {name=l22 sig_type=std_logic lab=vss}
T {precharge C3 to vdd} 660 -338 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=C3 model=cap_mim_m3_1 W=c3_width L=c3_width MF=1 spiceprefix=X}
N 1000 -430 1000 -450 {lab=ctop}
C {devices/lab_pin.sym} 1000 -450 0 1 {name=l23 sig_type=std_logic lab=ctop}
N 1000 -370 1000 -350 {lab=cbot}
C {devices/lab_pin.sym} 1000 -350 0 1 {name=l24 sig_type=std_logic lab=cbot}
T {battery, bottom plate on cbot} 960 -338 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -220 0 0 {name=M12
L=0.15
W=16
nf=4
mult=1
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 720 -250 720 -270 {lab=cbot}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l25 sig_type=std_logic lab=cbot}
N 720 -190 720 -170 {lab=vss}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l26 sig_type=std_logic lab=vss}
N 680 -220 660 -220 {lab=clkb}
C {devices/lab_pin.sym} 660 -220 0 0 {name=l27 sig_type=std_logic lab=clkb}
N 720 -220 740 -220 {lab=vss}
C {devices/lab_pin.sym} 740 -220 0 1 {name=l28 sig_type=std_logic lab=vss}
T {wide: cbot leads the gate down at turn-off} 660 -158 0 0 0.2 0.2 {}
T {gate drive of M8} 1340 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M8
L=0.15
W=5
nf=1
mult=1
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1420 -430 1420 -450 {lab=ctop}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l29 sig_type=std_logic lab=ctop}
N 1420 -370 1420 -350 {lab=gate}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l30 sig_type=std_logic lab=gate}
N 1380 -400 1360 -400 {lab=pgate}
C {devices/lab_pin.sym} 1360 -400 0 0 {name=l31 sig_type=std_logic lab=pgate}
N 1420 -400 1440 -400 {lab=ctop}
C {devices/lab_pin.sym} 1440 -400 0 1 {name=l32 sig_type=std_logic lab=ctop}
T {battery onto the gate} 1360 -338 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M4
L=0.15
W=1
nf=1
mult=1
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1820 -430 1820 -450 {lab=ctop}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l33 sig_type=std_logic lab=ctop}
N 1820 -370 1820 -350 {lab=pgate}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=l34 sig_type=std_logic lab=pgate}
N 1780 -400 1760 -400 {lab=gate}
C {devices/lab_pin.sym} 1760 -400 0 0 {name=l35 sig_type=std_logic lab=gate}
N 1820 -400 1840 -400 {lab=ctop}
C {devices/lab_pin.sym} 1840 -400 0 1 {name=l36 sig_type=std_logic lab=ctop}
T {M8 off while the gate is low} 1760 -338 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -220 0 0 {name=M5
L=0.15
W=4
nf=1
mult=1
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1420 -250 1420 -270 {lab=pgate}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l37 sig_type=std_logic lab=pgate}
N 1420 -190 1420 -170 {lab=cbot}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l38 sig_type=std_logic lab=cbot}
N 1380 -220 1360 -220 {lab=clk}
C {devices/lab_pin.sym} 1360 -220 0 0 {name=l39 sig_type=std_logic lab=clk}
N 1420 -220 1440 -220 {lab=vss}
C {devices/lab_pin.sym} 1440 -220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {wide: M8 turns on while M12 still holds cbot} 1360 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -220 0 0 {name=M6
L=0.15
W=1
nf=1
mult=1
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1820 -250 1820 -270 {lab=ref}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l41 sig_type=std_logic lab=ref}
N 1820 -190 1820 -170 {lab=cbot}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l42 sig_type=std_logic lab=cbot}
N 1780 -220 1760 -220 {lab=clk}
C {devices/lab_pin.sym} 1760 -220 0 0 {name=l43 sig_type=std_logic lab=clk}
N 1820 -220 1840 -220 {lab=vss}
C {devices/lab_pin.sym} 1840 -220 0 1 {name=l44 sig_type=std_logic lab=vss}
T {1 um: cbot dips 90 mV below vss as M8 shares C3, not 180 mV; wider lifts ctop ahead of the gate and stresses M8} 1760 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=M13
L=0.5
W=0.42
nf=1
mult=1
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1420 -70 1420 -90 {lab=pgate}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l45 sig_type=std_logic lab=pgate}
N 1420 -10 1420 10 {lab=cbot}
C {devices/lab_pin.sym} 1420 10 0 1 {name=l46 sig_type=std_logic lab=cbot}
N 1380 -40 1360 -40 {lab=gate}
C {devices/lab_pin.sym} 1360 -40 0 0 {name=l47 sig_type=std_logic lab=gate}
N 1420 -40 1440 -40 {lab=vss}
C {devices/lab_pin.sym} 1440 -40 0 1 {name=l48 sig_type=std_logic lab=vss}
T {weak: pgate follows cbot above vdd - Vt} 1360 22 0 0 0.2 0.2 {}
T {gate discharge and tracking} -60 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M7
L=0.15
W=6
nf=2
mult=1
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 190 20 170 {lab=gate}
C {devices/lab_pin.sym} 20 170 0 1 {name=l49 sig_type=std_logic lab=gate}
N 20 250 20 270 {lab=gdis}
C {devices/lab_pin.sym} 20 270 0 1 {name=l50 sig_type=std_logic lab=gdis}
N -20 220 -40 220 {lab=vdd}
C {devices/lab_pin.sym} -40 220 0 0 {name=l51 sig_type=std_logic lab=vdd}
N 20 220 40 220 {lab=vss}
C {devices/lab_pin.sym} 40 220 0 1 {name=l52 sig_type=std_logic lab=vss}
T {cascode for M10} -40 282 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M10
L=0.15
W=1.5
nf=1
mult=1
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 370 20 350 {lab=gdis}
C {devices/lab_pin.sym} 20 350 0 1 {name=l53 sig_type=std_logic lab=gdis}
N 20 430 20 450 {lab=vss}
C {devices/lab_pin.sym} 20 450 0 1 {name=l54 sig_type=std_logic lab=vss}
N -20 400 -40 400 {lab=clkb}
C {devices/lab_pin.sym} -40 400 0 0 {name=l55 sig_type=std_logic lab=clkb}
N 20 400 40 400 {lab=vss}
C {devices/lab_pin.sym} 40 400 0 1 {name=l56 sig_type=std_logic lab=vss}
T {narrow: gdis must not fall ahead of the gate} -40 462 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=M9
L=0.15
W=1.5
nf=1
mult=1
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 720 190 720 170 {lab=cbot}
C {devices/lab_pin.sym} 720 170 0 1 {name=l57 sig_type=std_logic lab=cbot}
N 720 250 720 270 {lab=ref}
C {devices/lab_pin.sym} 720 270 0 1 {name=l58 sig_type=std_logic lab=ref}
N 680 220 660 220 {lab=gate}
C {devices/lab_pin.sym} 660 220 0 0 {name=l59 sig_type=std_logic lab=gate}
N 720 220 740 220 {lab=vss}
C {devices/lab_pin.sym} 740 220 0 1 {name=l60 sig_type=std_logic lab=vss}
T {bottom plate onto ref} 660 282 0 0 0.2 0.2 {}
T {estimated wire loads} 1340 80 0 0 0.3 0.3 {}
C {devices/capa.sym} 1400 220 0 0 {name=cwire_gate
m=1
value=10f}
N 1400 190 1400 170 {lab=gate}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l61 sig_type=std_logic lab=gate}
N 1400 250 1400 270 {lab=vss}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1550 220 0 0 {name=cwire_cbot
m=1
value=30f}
N 1550 190 1550 170 {lab=cbot}
C {devices/lab_pin.sym} 1550 170 0 1 {name=l63 sig_type=std_logic lab=cbot}
N 1550 250 1550 270 {lab=vss}
C {devices/lab_pin.sym} 1550 270 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1700 220 0 0 {name=cwire_c1
m=1
value=30f}
N 1700 190 1700 170 {lab=clk}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l65 sig_type=std_logic lab=clk}
N 1700 250 1700 270 {lab=vss}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1850 220 0 0 {name=cwire_c2
m=1
value=30f}
N 1850 190 1850 170 {lab=clkb}
C {devices/lab_pin.sym} 1850 170 0 1 {name=l67 sig_type=std_logic lab=clkb}
N 1850 250 1850 270 {lab=vss}
C {devices/lab_pin.sym} 1850 270 0 1 {name=l68 sig_type=std_logic lab=vss}
T {k = C3 / (C3 + gate line), set by c3_width} 1340 360 0 0 0.2 0.2 {}
T {c3_width = 15: the two summing-node resets of flip_switches, 20 um of gate, k = 0.85 at ss_cold} 1340 380 0 0 0.2 0.2 {}
T {a light line gets a smaller C3, since a load on the line would pull cbot below vss} 1340 400 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 1340 440 0 0 {name=default_width only_toplevel=false value=".param c3_width=15"}
