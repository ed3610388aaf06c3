* pair, extracted by Magic
.subckt pair vdd vss inp inn outp outn
X0 outp inp sp vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=0.9
X1 sp inp outp vss sky130_fd_pr__nfet_01v8 ad=2.03 pd=14.29 as=4.06 ps=28.58 w=14 l=0.9
X2 outn inn sp vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=0.9
X3 outn inn sp vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=0.5
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=0 ps=0 w=14 l=0.9
X5 outp vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 vss outp sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X7 outp vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X8 outp net_1 vss sky130_fd_pr__res_high_po_0p35 l=31
X9 outp net_1 vss sky130_fd_pr__res_high_po_0p35 l=31
Cw0 outp outn 1.2e-15
Cw1 sp vss 3.4e-15
.ends pair
