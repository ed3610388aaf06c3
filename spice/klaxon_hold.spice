* fully differential flip-around sample-and-hold

.include sh_core.spice

.subckt klaxon_hold vdd vss vinp vinn vcm p1 p1b p1e p1eb p2 p2b voutp voutn
xcore vdd vss vinp vinn p1 p1b topp topn botp botn sh_core
xflip vdd vss p2 p2b p1e p1eb vcm voutp voutn botp botn topp topn vr vrb flip_switches

* summing node topp faces voutp, so it drives the inverting input
xota vdd vss topn topp voutp voutn cmfb nbias p1e ncas pcas p1eb vcm ota
xcmfb vdd vss p1e p1eb p2 p2b vcm vbcm voutp voutn cmfb cmfb
xbias vdd vss nbias vbcm ncas pcas vr vrb bias
.ends klaxon_hold
