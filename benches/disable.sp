bit180 disable with the carrier on

.include ../circuits/bit180.spice
.include ../circuits/inductor_q10.spice

.param fc=2.4g
.param vcarrier=0.2828

VDD vdd 0 dc {vdd}
VREF vref 0 dc {vref}

* inverted state, where S2 is high
VSTATE state_src 0 dc {vdd}
RSTATE state_src state 2k

* enable falls at 20 ns, 2 kohm source
VEN en_src 0 dc {vdd} pulse({vdd} 0 20n 100p 100p 1 2)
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

.save v(out_p) v(out_n) v(en)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 100n 0 5p
linearize v(out_p) v(out_n) v(en)
let vout = v(out_p) - v(out_n)
let ven = v(en)
wrdata disable.txt vout ven
.endc
.end
