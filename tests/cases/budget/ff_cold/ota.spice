.subckt ota vdd vss inp inn outp outn cmfb nbias p1e ncas pcas
XC3 zp outp sky130_fd_pr__cap_mim_m3_1 W=38.73 L=38.73 MF=1 m=1
XC4 zp outp sky130_fd_pr__cap_mim_m3_1 W=38.73 L=38.73 MF=1 m=1
XC5 zn outn sky130_fd_pr__cap_mim_m3_1 W=38.73 L=38.73 MF=1 m=1
XC6 zn outn sky130_fd_pr__cap_mim_m3_1 W=38.73 L=38.73 MF=1 m=1
.ends
