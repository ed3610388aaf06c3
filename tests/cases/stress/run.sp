* run at tt
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.8
.include cells.spice
* stress case: one core with its bootstrap and booster
vvss vss 0 0
vvdd vdd vss dc {vdd}
vvcm vcm 0 0.9
vclk clk 0 pulse(0 {vdd} 1n 1n 1n 1n 4n)
vin inp 0 0.6
xdut vdd vss clk vcm inp outp sum core
cload outp 0 2p

.control
save v(outp) v(clk)
tran 0.1n 4n
write stress.raw
.endc
.param signoff_spare0=0
.end
