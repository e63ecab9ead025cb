bit180 model block: switch core with its inductors, four ports

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/inductor_q10.spice

* gate drive from the drivers
* VREG is a source at the regulator's own output from the supply run, so that the
* on-gates can be stepped by a few millivolts for dRon/dVg.
VREG vreg 0 dc @VGATE@
VSTATE state_src 0 dc 0
RSTATE state_src state 2k

* supply of the enable inverter, enable high through 2 kohm
VDD vdd 0 dc @VSTATE_HIGH@
VEN en_src 0 dc @VSTATE_HIGH@
REN en_src en 2k
XDRV state en enb s1 s2 vreg vdd 0 gate_driver

* wiring estimates, driver to core, as in the top level
CWS1 s1 0 20f
CWS2 s2 0 20f
CWENB enb 0 10f

* four single-ended ports, 50 ohm each, driven one at a time
V1 src1 0 dc 0 ac 0
V2 src2 0 dc 0 ac 0
V3 src3 0 dc 0 ac 0
V4 src4 0 dc 0 ac 0
R1 src1 in_p 50
R2 src2 in_n 50
R3 src3 out_p 50
R4 src4 out_n 50

XCORE in_p in_n out_p out_n ind1 ind2 ind3 ind4 s1 s2 0 lattice_core

* inductors, series arms then cross arms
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

* reference state
foreach port 1 2 3 4
  alter @v1[acmag]=0
  alter @v2[acmag]=0
  alter @v3[acmag]=0
  alter @v4[acmag]=0
  alter @v{$port}[acmag]=1
  ac lin 36 0.5e9 4e9
  wrdata core_s0_p{$port}.txt v(in_p) v(in_n) v(out_p) v(out_n)
end

* reference state, on-gates up and down by the step
alter @vreg[dc]=@VGATE_UP@
foreach port 1 2 3 4
  alter @v1[acmag]=0
  alter @v2[acmag]=0
  alter @v3[acmag]=0
  alter @v4[acmag]=0
  alter @v{$port}[acmag]=1
  ac lin 36 0.5e9 4e9
  wrdata core_up_p{$port}.txt v(in_p) v(in_n) v(out_p) v(out_n)
end
alter @vreg[dc]=@VGATE_DOWN@
foreach port 1 2 3 4
  alter @v1[acmag]=0
  alter @v2[acmag]=0
  alter @v3[acmag]=0
  alter @v4[acmag]=0
  alter @v{$port}[acmag]=1
  ac lin 36 0.5e9 4e9
  wrdata core_down_p{$port}.txt v(in_p) v(in_n) v(out_p) v(out_n)
end

* inverted state
alter @vreg[dc]=@VGATE@
alter @vstate[dc]=@VSTATE_HIGH@
foreach port 1 2 3 4
  alter @v1[acmag]=0
  alter @v2[acmag]=0
  alter @v3[acmag]=0
  alter @v4[acmag]=0
  alter @v{$port}[acmag]=1
  ac lin 36 0.5e9 4e9
  wrdata core_s1_p{$port}.txt v(in_p) v(in_n) v(out_p) v(out_n)
end
.endc
.end
