klaxon-hold model fit: input switch on-resistance against input, and the sampling capacitance

.include ../phases.inc

.param period=200n p2width=96n
vsupply vdd 0 {vdd}

* input staircase, one level a period, written by the fit
.include levels.inc
bin in 0 v = 0.9 + v(level)

* in track the switch feeds a 10 kohm load to 0.2 V below its input, about 20 uA
xswitch vdd 0 p1 p1b in bot boot_switch
bsink sink 0 v = v(in) - 0.2
rsink bot sink 10k noisy=0

* capacitance: the p side on the switch as in the core, the n side ramped by 0.6 V in 100 ns
xcaps top bot topn botn 0 sample_caps
vtop top 0 1.05
vtopn topn 0 1.05
vbotn botn 0 pwl(0 0.6 100n 0.6 200n 1.2)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(in) v(bot) v(sink) v(p1) i(vtopn)
tran 0.1n 6.2u 0 0.5n
wrdata switch.txt v(in) v(bot) v(sink) v(p1)
meas tran ramp_current avg i(vtopn) from=120n to=180n
let sampling_cap_f = abs(ramp_current) * 100n / 0.6
print sampling_cap_f
.endc

.end
