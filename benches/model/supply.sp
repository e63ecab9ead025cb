bit180 model block: supply to on-gate transfer

.include @HEADER@
.include @NETLIST@
* the macro joins the blocks' own extractions here, with no wiring between them
.include @ROOT@/circuits/bit180_macro.spice
.include @ROOT@/circuits/bit180.spice
.include @ROOT@/circuits/inductor_q10.spice

* supply with its AC drive, reference
VDD vdd 0 dc {vdd} ac 1
VREF vref 0 dc {vref}

* reference state through its source impedance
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

.save v(xdut.xmacro.vreg) v(xdut.xmacro.xcore.gl1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point, VREG for the core's gate drive
op
print v(xdut.xmacro.vreg) > vreg.txt

* transfer from VDD to the gate of an on switch of arm 1
ac dec 20 10e3 1e9
let h = v(xdut.xmacro.xcore.gl1)
wrdata supply_sweep.txt h

* 10 to 300 MHz in 10 MHz steps, which holds the 20 MHz ripple exactly
ac lin 30 10e6 300e6
let h = v(xdut.xmacro.xcore.gl1)
wrdata supply_spot.txt h
.endc
.end
