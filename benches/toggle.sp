bit180 gate drive under state toggling

.include ../circuits/bit180.spice
.include ../circuits/inductor_q10.spice

VDD vdd 0 dc {vdd}
VREF vref 0 dc {vref}

* state input, 2 kohm source
* Ten edges 1 us apart from 2 us, rising first, 100 ps each.
VSTATE state_src 0 dc 0 pulse(0 {vdd} 2u 100p 100p {1u-100p} 2u 5)
RSTATE state_src state 2k

* enable, 2 kohm source
VEN en_src 0 dc {vdd}
REN en_src en 2k

* RF ports, 50 ohm a leg, no carrier
RINP in_p 0 50
RINN in_n 0 50
ROUTP out_p 0 50
ROUTN out_n 0 50

XDUT in_p in_n out_p out_n state en vref vdd 0 bit180

.save v(state) v(vref) v(xdut.xmacro.xcore_gl1) v(xdut.xmacro.xcore_gc1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settle from the operating point, then toggle
tran 1n 12u
let vstate = v(state)
let vref = v(vref)
let gl1 = v(xdut.xmacro.xcore_gl1)
let gc1 = v(xdut.xmacro.xcore_gc1)
wrdata toggle.txt vstate vref gl1 gc1
.endc
.end
