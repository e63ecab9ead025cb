bit180 S-parameters

.include ../circuits/bit180.spice
.include ../circuits/inductor_q10.spice

.param state=0

VDD vdd 0 dc {vdd}
VREF vref 0 dc {vref}

* state input, 2 kohm source
VSTATE state_src 0 dc {state*vdd} pulse({state*vdd} {state*vdd} 0 100p 100p 1 2)
RSTATE state_src state 2k

* enable, 2 kohm source
VEN en_src 0 dc {vdd}
REN en_src en 2k

* port 1 balun, 50 ohm a leg
* The 1 pV of DC gives every switch a definite drain-source voltage in both
* states. At exactly 0 V BSIM4 takes a special case, and residues of the
* operating point then make the two states differ (a simulation artefact).
V1P src1_p 0 dc 1p ac 0.5 0
V1N src1_n 0 dc 1p ac 0.5 180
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

* sweep both ports of state 0
ac lin 119 0.1e9 6e9
let v1 = v(in_p) - v(in_n)
let v2 = v(out_p) - v(out_n)
wrdata sparam_s0_p1.txt v1 v2
alter @v1p[acmag]=0
alter @v1n[acmag]=0
alter @v2p[acmag]=0.5
alter @v2n[acmag]=0.5
ac lin 119 0.1e9 6e9
let v1 = v(in_p) - v(in_n)
let v2 = v(out_p) - v(out_n)
wrdata sparam_s0_p2.txt v1 v2

* sweep both ports of state 1 on the same instance
alterparam state=1
reset
alter @v1p[acmag]=0.5
alter @v1n[acmag]=0.5
alter @v2p[acmag]=0
alter @v2n[acmag]=0
ac lin 119 0.1e9 6e9
let v1 = v(in_p) - v(in_n)
let v2 = v(out_p) - v(out_n)
wrdata sparam_s1_p1.txt v1 v2
alter @v1p[acmag]=0
alter @v1n[acmag]=0
alter @v2p[acmag]=0.5
alter @v2n[acmag]=0.5
ac lin 119 0.1e9 6e9
let v1 = v(in_p) - v(in_n)
let v2 = v(out_p) - v(out_n)
wrdata sparam_s1_p2.txt v1 v2
.endc
.end
