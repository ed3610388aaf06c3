* stress case: the extracted core alone, inputs at both ends of the range
.include sh_core.spice
vvss vss 0 0
vvdd vdd vss dc 1.8
vp1 p1 0 pulse(0 1.8 0 1n 1n 96n 200n)
vp1b p1b 0 pulse(1.8 0 0 1n 1n 96n 200n)
vinp vinp 0 1.2
vinn vinn 0 0.6
xdut vdd vss vinp vinn p1 p1b topp topn botp botn sh_core
ctopp topp 0 2p
ctopn topn 0 2p

.control
save all
tran 0.1n 1.4u 0 0.2n uic
write stress.raw
.endc
.end
