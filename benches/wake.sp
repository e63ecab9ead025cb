bit180 wake from sleep

.include ../circuits/bit180.spice
.include ../circuits/inductor_q10.spice

VDD vdd 0 dc {vdd}
VREF vref 0 dc {vref}

* state input, 2 kohm source
VSTATE state_src 0 dc 0
RSTATE state_src state 2k

* enable rises at 1 us, 2 kohm source
VEN en_src 0 dc 0 pulse(0 {vdd} 1u 100p 100p 1 2)
REN en_src en 2k

* RF ports, 50 ohm a leg, no carrier
RINP in_p 0 50
RINN in_n 0 50
ROUTP out_p 0 50
ROUTN out_n 0 50

XDUT in_p in_n out_p out_n state en vref vdd 0 bit180

.save v(en) v(vref) v(xdut.xmacro.vreg) v(xdut.xmacro.xreg_x) v(xdut.xmacro.xcore_gl1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* start asleep from the operating point with EN low
tran 5n 21u 0 20n
let en = v(en)
let vref = v(vref)
let vreg = v(xdut.xmacro.vreg)
* gl1 is the on-gate of the reference state, for the plots
let gate = v(xdut.xmacro.xcore_gl1)
wrdata wake.txt en vref vreg gate
meas tran x_min_mv min v(xdut.xmacro.xreg_x)
.endc
.end
