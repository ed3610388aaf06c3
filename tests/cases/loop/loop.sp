two-pole loops written as the loop testbench writes them
v1 in 0 dc 0 ac 1
r1 in 0 1k
.control
ac dec 20 1k 2g
let s = j(2 * pi * frequency)
let loop_dm = 1000 / ((1 + s / (2 * pi * 30k)) * (1 + s / (2 * pi * 40meg)))
let loop_cm = 300 / ((1 + s / (2 * pi * 50k)) * (1 + s / (2 * pi * 60meg)))
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata loop.txt loop_dm loop_cm
.endc
.end
