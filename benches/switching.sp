bit180 state change

.include ../circuits/bit180.spice
.include ../circuits/inductor_q10.spice

.param fc=2.4g
.param vcarrier=0.2828

VDD vdd 0 dc {vdd}
VREF vref 0 dc {vref}

* state edges at 20 ns (rising) and 90 ns (falling), 100 ps each
VSTATE state_src 0 dc 0 pulse(0 {vdd} 20n 100p 100p 70n 1)
RSTATE state_src state 2k

* enable, 2 kohm source
VEN en_src 0 dc {vdd}
REN en_src en 2k

* input balun and port, 50 ohm a leg
VINP src_p 0 dc 0 sin(0 {vcarrier/2} {fc} 0 0 0)
VINN src_n 0 dc 0 sin(0 {vcarrier/2} {fc} 0 0 180)
RINP src_p in_p 50
RINN src_n in_n 50

* output port
ROUTP out_p 0 50
ROUTN out_n 0 50

XDUT in_p in_n out_p out_n state en vref vdd 0 bit180

.save v(out_p) v(out_n) v(state)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 160n 0 5p
linearize v(out_p) v(out_n) v(state)
let vout = v(out_p) - v(out_n)
let vstate = v(state)
wrdata switching.txt vout vstate
.endc
.end
