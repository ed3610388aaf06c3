klaxon-hold flip switches: on-resistance in hold with the outputs at both ends of full scale

.param period=200n vcm_level=0.9 swing=0.3 delta=2m

vsupply vdd 0 {vdd}
vvcm vcm 0 {vcm_level}
vvr vr 0 1.05
vvrb vrb 0 1.0
vtopp topp 0 1.05
vtopn topn 0 1.05

* hold from 100 ns of each period, the output short and resets open throughout
vp2 p2 0 pulse(0 {vdd} 100n 1n 1n 96n {period})
vp2b p2b 0 pulse({vdd} 0 100n 1n 1n 96n {period})
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}

* outputs at vcm + swing and vcm - swing, swapped in the track phase after the fourth hold;
* each bottom plate sits delta above its output, so the source across it carries the switch current
voutp outp 0 pwl(0 {vcm_level + swing} 800n {vcm_level + swing} 801n {vcm_level - swing})
voutn outn 0 pwl(0 {vcm_level - swing} 800n {vcm_level - swing} 801n {vcm_level + swing})
vacrossp botp outp {delta}
vacrossn botn outn {delta}

xdut vdd 0 p2 p2b p1e p1eb vcm outp outn botp botn topp topn vr vrb flip_switches

.control
save i(vacrossp) i(vacrossn)
* the batteries charge fully only from the third hold on, which reads within 0.2% of the
* sixth at ss_cold; the fourth and fifth holds are read 90 ns in
tran 0.1n 1000n 0 0.2n
meas tran p_high find i(vacrossp) at=790n
meas tran n_low find i(vacrossn) at=790n
meas tran p_low find i(vacrossp) at=990n
meas tran n_high find i(vacrossn) at=990n
let delta = @vacrossp[dc]
echo "delta_v $&delta" > flip.txt
echo "p_high $&p_high" >> flip.txt
echo "n_low $&n_low" >> flip.txt
echo "p_low $&p_low" >> flip.txt
echo "n_high $&n_high" >> flip.txt
.endc

.end
