bit180 model comparison: supply ripple spur, reference state

.include @HEADER@
.include @NETLIST@
* the macro joins the blocks' own extractions here, with no wiring between them
.include @ROOT@/circuits/bit180_macro.spice
.include @ROOT@/circuits/bit180.spice
.include @ROOT@/circuits/inductor_q10.spice

.param fc=2.4g
.param fripple=20meg
.param ripple_vpp=0.1
* carrier at -10 dBm available, as in the ripple bench
.param vcarrier=0.2828

* supply with ripple, reference
VDD vdd 0 dc {vdd} sin({vdd} {ripple_vpp/2} {fripple} 0 0 0)
VREF vref 0 dc {vref}

* reference state through its source impedance
VSTATE state_src 0 dc 0
RSTATE state_src state 2k

* enable, high from logic on the same supply, 2 kohm source
REN vdd en 2k

* input balun and port, 50 ohm a leg
VINP src_p 0 dc 0 sin(0 {vcarrier/2} {fc} 0 0 0)
VINN src_n 0 dc 0 sin(0 {vcarrier/2} {fc} 0 0 180)
RINP src_p in_p 50
RINN src_n in_n 50

* output port
ROUTP out_p 0 50
ROUTN out_n 0 50

XDUT in_p in_n out_p out_n state en vref vdd 0 bit180

.save v(out_p) v(out_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settle 200 ns, then four ripple periods, at the ripple bench's step
tran 10p 400n 0 10p
linearize v(out_p) v(out_n)
let vout = v(out_p) - v(out_n)
wrdata ripple.txt vout
.endc
.end
