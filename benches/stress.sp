bit180 switch stress against input power at 2.4 GHz

.include ../circuits/bit180.spice
.include ../circuits/inductor_q10.spice

.param fc=2.4g
.param state=0
.param pav=-2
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

* switch terminals
* RFIN and IND are ports of the core, so they are probed one level up.
.save v(src_p) v(src_n) v(in_p) v(in_n) v(xdut.ind1) v(xdut.ind2) v(xdut.ind3) v(xdut.ind4)
.save v(xdut.xmacro.xcore_b1) v(xdut.xmacro.xcore_b2) v(xdut.xmacro.xcore_b3) v(xdut.xmacro.xcore_b4)
.save v(xdut.xmacro.xcore_gl1) v(xdut.xmacro.xcore_gl2) v(xdut.xmacro.xcore_gl3) v(xdut.xmacro.xcore_gl4)
.save v(xdut.xmacro.xcore_gc1) v(xdut.xmacro.xcore_gc2) v(xdut.xmacro.xcore_gc3) v(xdut.xmacro.xcore_gc4)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* step the available power, one record a level
* Each record runs 15 ns to settle and then a 5 ns window of 12 carrier periods.
* The last 5 ns of 200 ns records at 5 and 10 dBm differed from this window by at
* most 0.6 mV in forward bias and terminal voltage at tt, ss_cold, ss_hot and
* ff_cold, about 0.01 dB. At tt the 10 ps step put the power handling 0.02 dB below 5 ps steps,
* and 2 dB levels would put it another 0.04 dB lower than these 1 dB levels.
let index = 0
foreach level 0 1 2 3 4 5 6 7 8 9 10 11 12
  alterparam pav=$level
  reset
  tran 10p 20n 0 10p

  * name every terminal, so that a net missing from the netlist stops the run
  let vsrc = v(src_p) - v(src_n)
  let rfin_p = v(in_p)
  let rfin_n = v(in_n)
  let ind1 = v(xdut.ind1)
  let ind2 = v(xdut.ind2)
  let ind3 = v(xdut.ind3)
  let ind4 = v(xdut.ind4)
  let b1 = v(xdut.xmacro.xcore_b1)
  let b2 = v(xdut.xmacro.xcore_b2)
  let b3 = v(xdut.xmacro.xcore_b3)
  let b4 = v(xdut.xmacro.xcore_b4)
  let gl1 = v(xdut.xmacro.xcore_gl1)
  let gl2 = v(xdut.xmacro.xcore_gl2)
  let gl3 = v(xdut.xmacro.xcore_gl3)
  let gl4 = v(xdut.xmacro.xcore_gl4)
  let gc1 = v(xdut.xmacro.xcore_gc1)
  let gc2 = v(xdut.xmacro.xcore_gc2)
  let gc3 = v(xdut.xmacro.xcore_gc3)
  let gc4 = v(xdut.xmacro.xcore_gc4)

  if index < 10
    set name = stress_0{$&index}.txt
  else
    set name = stress_{$&index}.txt
  end
  wrdata $name vsrc rfin_p rfin_n ind1 ind2 ind3 ind4 b1 b2 b3 b4 gl1 gl2 gl3 gl4 gc1 gc2 gc3 gc4
  destroy all
  let index = index + 1
end
.endc
.end
