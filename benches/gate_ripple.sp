bit180 large ripple to an on-gate

.include ../circuits/bit180.spice
.include ../circuits/inductor_q10.spice

.param fripple=647k
.param ripple_vpp=0.1
.param iload=5u
.csparam fripple={fripple}

* supply with a large ripple, reference
VDD vdd 0 dc {vdd} sin({vdd} {ripple_vpp/2} {fripple} 0 0 0)
VREF vref 0 dc {vref}

* reference state, so S1 is high and gl1 on
VSTATE state_src 0 dc 0
RSTATE state_src state 2k

* enable, high from logic on the same supply, 2 kohm source
REN vdd en 2k

* RF ports, 50 ohm a leg, no carrier
RINP in_p 0 50
RINN in_n 0 50
ROUTP out_p 0 50
ROUTN out_n 0 50

XDUT in_p in_n out_p out_n state en vref vdd 0 bit180

* drivers' average current at fast state updates
VLOAD xdut.xmacro.vreg vload 0
ILOAD vload 0 dc {iload}

.save v(vdd) v(vref) v(vload) v(xdut.xmacro.xcore_gl1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settle 3 us or four ripple periods, whichever is longer, then four periods
let period = 1/fripple
let settle = 3e-6
if settle < 4*period
  let settle = 4*period
end
let stop = settle + 4*period
let step = period/400
tran $&step $&stop 0 $&step
* stop if the load hangs on a node of its own, as a misnamed net would leave it
let loadlevel = mean(v(vload))
if loadlevel < 0.5*mean(v(vref))
  echo "error: the load's node is not VREG"
  quit 1
end
linearize v(vdd) v(vref) v(xdut.xmacro.xcore_gl1)
let vdd = v(vdd)
let vref = v(vref)
let gate = v(xdut.xmacro.xcore_gl1)
wrdata gate_ripple.txt vdd vref gate
.endc
.end
