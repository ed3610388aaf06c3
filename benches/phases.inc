* clock phases on the bench's vdd, 1 ns edges, 50 ohm drivers
* period and p2width are set by the deck, p2 rises at 100 ns
* trackdc and holddc are the levels of an operating point in track or hold
* from holdfrom on, p1 and p1e stay low and p2 stays high; holdfrom must lie inside a hold
.param trackdc=0 holddc=0 holdfrom=1

vp1u p1u 0 dc {trackdc} pulse(0 1 0 1n 1n 96n {period})
vp1eu p1eu 0 dc {trackdc} pulse(0 1 0 1n 1n 94n {period})
vp2u p2u 0 dc {holddc} pulse(0 1 100n 1n 1n {p2width} {period})

bp1 p1d 0 v = v(vdd) * v(p1u) * (time < {holdfrom})
bp1b p1bd 0 v = v(vdd) * (1 - v(p1u) * (time < {holdfrom}))
bp1e p1ed 0 v = v(vdd) * v(p1eu) * (time < {holdfrom})
bp1eb p1ebd 0 v = v(vdd) * (1 - v(p1eu) * (time < {holdfrom}))
bp2 p2d 0 v = v(vdd) * (time < {holdfrom} ? v(p2u) : 1)
bp2b p2bd 0 v = v(vdd) * (1 - (time < {holdfrom} ? v(p2u) : 1))

rp1 p1d p1 50
rp1b p1bd p1b 50
rp1e p1ed p1e 50
rp1eb p1ebd p1eb 50
rp2 p2d p2 50
rp2b p2bd p2b 50
