bit180 model comparison: whole bit at 2.4 and 4 GHz

.include @HEADER@
.include @NETLIST@
* the macro joins the blocks' own extractions here, with no wiring between them
.include @ROOT@/circuits/bit180_macro.spice
.include @ROOT@/circuits/bit180.spice
.include @ROOT@/circuits/inductor_q10.spice

VDD vdd 0 dc {vdd}
VREF vref 0 dc {vref}

* state input, 2 kohm source
VSTATE state_src 0 dc 0
RSTATE state_src state 2k

* enable, 2 kohm source
VEN en_src 0 dc {vdd}
REN en_src en 2k

* port 1 balun, 50 ohm a leg
V1P src1_p 0 dc 0 ac 0.5 0
V1N src1_n 0 dc 0 ac 0.5 180
R1P src1_p in_p 50
R1N src1_n in_n 50

* port 2 balun, 50 ohm a leg
V2P src2_p 0 dc 0 ac 0 0
V2N src2_n 0 dc 0 ac 0 180
R2P src2_p out_p 50
R2N src2_n out_n 50

XDUT in_p in_n out_p out_n state en vref vdd 0 bit180

.save v(in_p) v(in_n) v(out_p) v(out_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* both ports of the reference state
* lin 3 gives 2.4, 3.2 and 4 GHz. ngspice returns a single point for lin 2.
ac lin 3 2.4e9 4e9
let v1 = v(in_p) - v(in_n)
let v2 = v(out_p) - v(out_n)
wrdata sparam_s0_p1.txt v1 v2
alter @v1p[acmag]=0
alter @v1n[acmag]=0
alter @v2p[acmag]=0.5
alter @v2n[acmag]=0.5
ac lin 3 2.4e9 4e9
let v1 = v(in_p) - v(in_n)
let v2 = v(out_p) - v(out_n)
wrdata sparam_s0_p2.txt v1 v2

* both ports of the inverted state on the same instance
alter @vstate[dc]=@VSTATE_HIGH@
alter @v1p[acmag]=0.5
alter @v1n[acmag]=0.5
alter @v2p[acmag]=0
alter @v2n[acmag]=0
ac lin 3 2.4e9 4e9
let v1 = v(in_p) - v(in_n)
let v2 = v(out_p) - v(out_n)
wrdata sparam_s1_p1.txt v1 v2
alter @v1p[acmag]=0
alter @v1n[acmag]=0
alter @v2p[acmag]=0.5
alter @v2n[acmag]=0.5
ac lin 3 2.4e9 4e9
let v1 = v(in_p) - v(in_n)
let v2 = v(out_p) - v(out_n)
wrdata sparam_s1_p2.txt v1 v2
.endc
.end
