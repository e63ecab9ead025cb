bit180 regulator start-up

.include ../circuits/bit180.spice
.include ../circuits/inductor_q10.spice

* supply and reference ramp together from zero in 1 us
VDD vdd 0 dc 0 pwl(0 0 1u {vdd})
VREF vref 0 dc 0 pwl(0 0 1u {vref})

* state input, 2 kohm source
VSTATE state_src 0 dc 0
RSTATE state_src state 2k

* enable, high from logic on the same supply, 2 kohm source
REN vdd en 2k

* RF ports, 50 ohm a leg
RINP in_p 0 50
RINN in_n 0 50
ROUTP out_p 0 50
ROUTN out_n 0 50

XDUT in_p in_n out_p out_n state en vref vdd 0 bit180

.save v(vdd) v(vref) v(xdut.xmacro.vreg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* start from zero, so no operating point is taken
tran 5n 20u 0 20n uic
let vdd = v(vdd)
let vref = v(vref)
let vreg = v(xdut.xmacro.vreg)
wrdata startup.txt vdd vref vreg
.endc
.end
