bit180 input compression at 2.4 GHz

.include ../circuits/bit180.spice
.include ../circuits/inductor_q10.spice

.param fc=2.4g
.param state=0
.param pav=-10
.param vsource={sqrt(0.8*pow(10, pav/10))}

VDD vdd 0 dc {vdd}
VREF vref 0 dc {vref}

* state input, 2 kohm source, held in the reference state
VSTATE state_src 0 dc {state*vdd} pulse({state*vdd} {state*vdd} 0 100p 100p 1 2)
RSTATE state_src state 2k

* enable, 2 kohm source
VEN en_src 0 dc {vdd}
REN en_src en 2k

* input balun and port, 50 ohm a leg
* vsource is the differential open-circuit amplitude for the available power pav
* (dBm) into 100 ohm.
VINP src_p 0 dc 0 sin(0 {vsource/2} {fc} 0 0 0)
VINN src_n 0 dc 0 sin(0 {vsource/2} {fc} 0 0 180)
RINP src_p in_p 50
RINN src_n in_n 50

* output port
ROUTP out_p 0 50
ROUTN out_n 0 50

XDUT in_p in_n out_p out_n state en vref vdd 0 bit180

.save v(src_p) v(src_n) v(out_p) v(out_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* step the available power, one record a level
* Each record runs 30 ns to settle and then a 10 ns window of 24 carrier periods.
* The 5 ps step limit keeps the fundamental accurate at the top levels.
let index = 0
foreach level -10 -5 -2 0 2 4 6 8 10 12 14 16 18 20
  alterparam pav=$level
  reset
  tran 5p 40n 0 5p
  linearize v(src_p) v(src_n) v(out_p) v(out_n)
  let vsrc = v(src_p) - v(src_n)
  let vout = v(out_p) - v(out_n)
  if index < 10
    set name = p1db_0{$&index}.txt
  else
    set name = p1db_{$&index}.txt
  end
  wrdata $name vsrc vout
  destroy all
  let index = index + 1
end
.endc
.end
