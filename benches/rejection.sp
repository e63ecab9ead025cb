bit180 supply rejection to the on-gates

.include ../circuits/bit180.spice
.include ../circuits/inductor_q10.spice

.param state=0
.param iload=0

* supply with its AC drive, reference
VDD vdd 0 dc {vdd} ac 1
VREF vref 0 dc {vref}

* state input, 2 kohm source
VSTATE state_src 0 dc {state*vdd}
RSTATE state_src state 2k

* enable, high from logic on the same supply, 2 kohm source
REN vdd en 2k

* RF ports, 50 ohm a leg, no carrier
RINP in_p 0 50
RINN in_n 0 50
ROUTP out_p 0 50
ROUTN out_n 0 50

XDUT in_p in_n out_p out_n state en vref vdd 0 bit180

* drivers' average current at fast state updates, 0.86 pC an edge
VLOAD xdut.xmacro.vreg vload 0
ILOAD vload 0 dc {iload}

.save v(vref) v(vload) v(xdut.xmacro.xcore_gl1) v(xdut.xmacro.xcore_gc1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* reference state, S1 high and gl1 on
* The operating point shows that the loop regulates, since a latched regulator
* rejects any ripple.
op
* stop if the load hangs on a node of its own, as a misnamed net would leave it
let loadlevel = v(vload)
if loadlevel < 0.5*v(vref)
  echo "error: the load's node is not VREG"
  quit 1
end
let gate = v(xdut.xmacro.xcore_gl1)
print gate > rejection_s0_dc.txt
print v(vref) >> rejection_s0_dc.txt
ac dec 20 10e3 300e6
let h = v(xdut.xmacro.xcore_gl1)
wrdata rejection_s0.txt h

* inverted state on the same instance, S2 high and gc1 on
alterparam state=1
reset
op
let gate = v(xdut.xmacro.xcore_gc1)
print gate > rejection_s1_dc.txt
print v(vref) >> rejection_s1_dc.txt
ac dec 20 10e3 300e6
let h = v(xdut.xmacro.xcore_gc1)
wrdata rejection_s1.txt h
.endc
.end
