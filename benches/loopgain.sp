bit180 regulator loop gain

.include ../circuits/regulator.spice
.include ../circuits/gate_driver.spice
.include ../circuits/lattice_core.spice
.include ../circuits/inductor_q10.spice

.param iload=0

VDD vdd 0 dc {vdd}
VREF vref 0 dc {vref}

* state input, 2 kohm source
VSTATE state_src 0 dc 0
RSTATE state_src state 2k

* enable, 2 kohm source
VEN en_src 0 dc {vdd}
REN en_src en 2k

* regulator, loop broken between the divider tap and the OTA input
* FB is a gate, so the injection sees a high impedance on the amplifier side.
XREG vdd vref tap fb vreg en enb 0 regulator
VINJ fb tap dc 0 ac 1

* drivers' average load
ILOAD vreg 0 dc {iload}

* drivers and their real load
XDRV state en enb s1 s2 vreg vdd 0 gate_driver
XCORE in_p in_n out_p out_n ind1 ind2 ind3 ind4 s1 s2 0 lattice_core
XL1 ind1 out_p inductor_q10
XL2 ind2 out_n inductor_q10
XL3 ind3 out_n inductor_q10
XL4 ind4 out_p inductor_q10

* RF ports, 50 ohm a leg
RINP in_p 0 50
RINN in_n 0 50
ROUTP out_p 0 50
ROUTN out_n 0 50

* wiring estimates as in bit180
CLA1 ind1 0 30f
CLA2 ind2 0 30f
CLA3 ind3 0 30f
CLA4 ind4 0 30f
CLB1 out_p 0 30f
CLB2 out_n 0 30f
CLB3 out_n 0 30f
CLB4 out_p 0 30f
CWS1 s1 0 20f
CWS2 s2 0 20f
CWREG vreg 0 10f
CWENB enb 0 10f

.save v(vdd) v(vref) v(vreg) v(tap) v(fb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* check that the loop regulates before reading its margin
op
let target = 7/6*v(vref)
let vreg_error_pct = 100*abs(v(vreg) - target)/target
echo "vreg at the operating point: $&v(vreg) V against $&target V"
print vreg_error_pct

* sweep the loop gain
* Above about 100 MHz the gate capacitance at FB is no longer a high impedance
* against the divider, so the ratio there reads the impedance ratio and not the
* loop. The crossover sits near 150 kHz, far below that.
ac dec 20 10 10g
let loop = -v(tap)/v(fb)
wrdata loopgain.txt loop
.endc
.end
