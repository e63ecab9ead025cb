bit180 switch core alone

.include ../circuits/inductor_q10.spice

.param state=0
.param vgate={7/6*vref}

* gate drive, VREG and 0 V behind the drivers' output resistance
* 1 kohm stands for a minimum inverter's output. It is small beside the 30 kohm
* gate resistors, so its value barely matters.
VS1 s1_src 0 dc {(1-state)*vgate}
VS2 s2_src 0 dc {state*vgate}
RS1 s1_src s1 1k
RS2 s2_src s2 1k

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

XCORE in_p in_n out_p out_n ind1 ind2 ind3 ind4 s1 s2 0 lattice_core

* bench inductors, series arms then cross arms
XL1 ind1 out_p inductor_q10
XL2 ind2 out_n inductor_q10
XL3 ind3 out_n inductor_q10
XL4 ind4 out_p inductor_q10

* inductor leads, 30 fF each end, as in the top level
CLA1 ind1 0 30f
CLA2 ind2 0 30f
CLA3 ind3 0 30f
CLA4 ind4 0 30f
CLB1 out_p 0 30f
CLB2 out_n 0 30f
CLB3 out_n 0 30f
CLB4 out_p 0 30f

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
