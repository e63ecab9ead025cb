bit180 sleep supply current

.include ../circuits/bit180.spice
.include ../circuits/inductor_q10.spice

VDD vdd 0 dc {vdd}
VREF vref 0 dc {vref}

* state input, 2 kohm source
VSTATE state_src 0 dc 0
RSTATE state_src state 2k

* enable low, 2 kohm source
* VREF stays up in sleep, since the bench reference may be shared.
VEN en_src 0 dc 0
REN en_src en 2k

* RF ports, 50 ohm a leg, no carrier
RINP in_p 0 50
RINN in_n 0 50
ROUTP out_p 0 50
ROUTN out_n 0 50

XDUT in_p in_n out_p out_n state en vref vdd 0 bit180

.save i(vdd) v(xdut.xmacro.vreg)

.control
set num_threads=1

* take the current from a transient
* A failed operating point turns silently into a transient start, so 20 us lets
* VREG fall through the divider before the average is taken.
tran 10n 20u
meas tran supply_avg avg i(vdd) from=15u to=20u
let supply_ua = -1e6*supply_avg
print supply_ua
meas tran vreg_mv_avg avg v(xdut.xmacro.vreg) from=15u to=20u
let vreg_mv = 1e3*vreg_mv_avg
print vreg_mv
.endc
.end
