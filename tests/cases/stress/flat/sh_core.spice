* sh_core as a C-only extraction writes it: one flat cell, renumbered devices, fingers as parallel devices
.subckt sh_core vdd vss vinp vinn p1 p1b topp topn botp botn
X0 vdd xbootp_boostb xbootp_boost_on vss sky130_fd_pr__nfet_01v8 ad=0.58p as=0.58p pd=4.58 ps=4.58 w=2 l=0.15
X1 vdd xbootp_boost_on xbootp_boostb vss sky130_fd_pr__nfet_01v8 ad=0.58p as=0.58p pd=4.58 ps=4.58 w=2 l=0.15
X2 vdd xbootp_boostb xbootp_ctop vss sky130_fd_pr__nfet_01v8 ad=0.87p as=0.87p pd=6.58 ps=6.58 w=3 l=0.15
X3 xbootp_ctop xbootp_boostb vdd vss sky130_fd_pr__nfet_01v8 ad=0.87p as=0.87p pd=6.58 ps=6.58 w=3 l=0.15
X4 xbootp_cbot p1b vss vss sky130_fd_pr__nfet_01v8 ad=1.16p as=1.16p pd=8.58 ps=8.58 w=4 l=0.15
X5 vss p1b xbootp_cbot vss sky130_fd_pr__nfet_01v8 ad=1.16p as=1.16p pd=8.58 ps=8.58 w=4 l=0.15
X6 xbootp_cbot p1b vss vss sky130_fd_pr__nfet_01v8 ad=1.16p as=1.16p pd=8.58 ps=8.58 w=4 l=0.15
X7 vss p1b xbootp_cbot vss sky130_fd_pr__nfet_01v8 ad=1.16p as=1.16p pd=8.58 ps=8.58 w=4 l=0.15
X8 xbootp_gate xbootp_pgate xbootp_ctop xbootp_ctop sky130_fd_pr__pfet_01v8 ad=1.45p as=1.45p pd=10.58 ps=10.58 w=5 l=0.15
X9 xbootp_pgate xbootp_gate xbootp_ctop xbootp_ctop sky130_fd_pr__pfet_01v8 ad=0.29p as=0.29p pd=2.58 ps=2.58 w=1 l=0.15
X10 xbootp_pgate p1 xbootp_cbot vss sky130_fd_pr__nfet_01v8 ad=1.16p as=1.16p pd=8.58 ps=8.58 w=4 l=0.15
X11 vinp p1 xbootp_cbot vss sky130_fd_pr__nfet_01v8 ad=0.174p as=0.174p pd=1.78 ps=1.78 w=0.6 l=0.15
X12 xbootp_pgate xbootp_gate xbootp_cbot vss sky130_fd_pr__nfet_01v8 ad=0.1218p as=0.1218p pd=1.42 ps=1.42 w=0.42 l=0.5
X13 xbootp_gate vdd xbootp_gdis vss sky130_fd_pr__nfet_01v8 ad=0.87p as=0.87p pd=6.58 ps=6.58 w=3 l=0.15
X14 xbootp_gdis vdd xbootp_gate vss sky130_fd_pr__nfet_01v8 ad=0.87p as=0.87p pd=6.58 ps=6.58 w=3 l=0.15
X15 xbootp_gdis p1b vss vss sky130_fd_pr__nfet_01v8 ad=0.435p as=0.435p pd=3.58 ps=3.58 w=1.5 l=0.15
X16 xbootp_cbot xbootp_gate vinp vss sky130_fd_pr__nfet_01v8 ad=0.435p as=0.435p pd=3.58 ps=3.58 w=1.5 l=0.15
X17 botp xbootp_gate vinp vss sky130_fd_pr__nfet_01v8 ad=2.03p as=2.03p pd=14.58 ps=14.58 w=7 l=0.15
X18 vinp xbootp_gate botp vss sky130_fd_pr__nfet_01v8 ad=2.03p as=2.03p pd=14.58 ps=14.58 w=7 l=0.15
X19 xbootp_gdis p1b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29p as=0.29p pd=2.58 ps=2.58 w=1 l=0.15
X20 vdd xbootn_boostb xbootn_boost_on vss sky130_fd_pr__nfet_01v8 ad=0.58p as=0.58p pd=4.58 ps=4.58 w=2 l=0.15
X21 vdd xbootn_boost_on xbootn_boostb vss sky130_fd_pr__nfet_01v8 ad=0.58p as=0.58p pd=4.58 ps=4.58 w=2 l=0.15
X22 vdd xbootn_boostb xbootn_ctop vss sky130_fd_pr__nfet_01v8 ad=0.87p as=0.87p pd=6.58 ps=6.58 w=3 l=0.15
X23 xbootn_ctop xbootn_boostb vdd vss sky130_fd_pr__nfet_01v8 ad=0.87p as=0.87p pd=6.58 ps=6.58 w=3 l=0.15
X24 xbootn_cbot p1b vss vss sky130_fd_pr__nfet_01v8 ad=1.16p as=1.16p pd=8.58 ps=8.58 w=4 l=0.15
X25 vss p1b xbootn_cbot vss sky130_fd_pr__nfet_01v8 ad=1.16p as=1.16p pd=8.58 ps=8.58 w=4 l=0.15
X26 xbootn_cbot p1b vss vss sky130_fd_pr__nfet_01v8 ad=1.16p as=1.16p pd=8.58 ps=8.58 w=4 l=0.15
X27 vss p1b xbootn_cbot vss sky130_fd_pr__nfet_01v8 ad=1.16p as=1.16p pd=8.58 ps=8.58 w=4 l=0.15
X28 xbootn_gate xbootn_pgate xbootn_ctop xbootn_ctop sky130_fd_pr__pfet_01v8 ad=1.45p as=1.45p pd=10.58 ps=10.58 w=5 l=0.15
X29 xbootn_pgate xbootn_gate xbootn_ctop xbootn_ctop sky130_fd_pr__pfet_01v8 ad=0.29p as=0.29p pd=2.58 ps=2.58 w=1 l=0.15
X30 xbootn_pgate p1 xbootn_cbot vss sky130_fd_pr__nfet_01v8 ad=1.16p as=1.16p pd=8.58 ps=8.58 w=4 l=0.15
X31 vinn p1 xbootn_cbot vss sky130_fd_pr__nfet_01v8 ad=0.174p as=0.174p pd=1.78 ps=1.78 w=0.6 l=0.15
X32 xbootn_pgate xbootn_gate xbootn_cbot vss sky130_fd_pr__nfet_01v8 ad=0.1218p as=0.1218p pd=1.42 ps=1.42 w=0.42 l=0.5
X33 xbootn_gate vdd xbootn_gdis vss sky130_fd_pr__nfet_01v8 ad=0.87p as=0.87p pd=6.58 ps=6.58 w=3 l=0.15
X34 xbootn_gdis vdd xbootn_gate vss sky130_fd_pr__nfet_01v8 ad=0.87p as=0.87p pd=6.58 ps=6.58 w=3 l=0.15
X35 xbootn_gdis p1b vss vss sky130_fd_pr__nfet_01v8 ad=0.435p as=0.435p pd=3.58 ps=3.58 w=1.5 l=0.15
X36 xbootn_cbot xbootn_gate vinn vss sky130_fd_pr__nfet_01v8 ad=0.435p as=0.435p pd=3.58 ps=3.58 w=1.5 l=0.15
X37 botn xbootn_gate vinn vss sky130_fd_pr__nfet_01v8 ad=2.03p as=2.03p pd=14.58 ps=14.58 w=7 l=0.15
X38 vinn xbootn_gate botn vss sky130_fd_pr__nfet_01v8 ad=2.03p as=2.03p pd=14.58 ps=14.58 w=7 l=0.15
X39 xbootn_gdis p1b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29p as=0.29p pd=2.58 ps=2.58 w=1 l=0.15
X40 xbootp_boost_on p1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
X41 xbootp_boostb p1b sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
X42 xbootp_ctop xbootp_cbot sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X43 xbootn_boost_on p1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
X44 xbootn_boostb p1b sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
X45 xbootn_ctop xbootn_cbot sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X46 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X47 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X48 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X49 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X50 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X51 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X52 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X53 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
C0 xbootp_gate vss 8.7f
C1 xbootn_gate vss 8.9f
C2 xbootp_cbot vss 21.3f
C3 xbootn_cbot vss 21.1f
C4 topp vss 11.4f
C5 topn vss 11.5f
C6 botp vss 26.2f
C7 botn vss 26.0f
C8 xbootp_gate p1 0.31f
C9 xbootn_gate p1 0.30f
.ends
