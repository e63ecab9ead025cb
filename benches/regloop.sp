bit180 regulator loop gain alone

.include ../circuits/regulator.spice

.param iload=0
.param lrg=31.3

VDD vdd 0 dc {vdd}
VREF vref 0 dc {vref}

* enable, 2 kohm source, and ENB from the gate driver's inverter on VDD
VEN en_src 0 dc {vdd}
REN en_src en 2k
XMPE enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNE enb en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regulator, loop broken between the divider tap and the OTA input
* FB is a gate, so the injection sees a high impedance on the amplifier side.
XREG vdd vref tap fb vreg en enb 0 regulator
VINJ fb tap dc 0 ac 1

* drivers' average load
ILOAD vreg 0 dc {iload}

* the drivers' NOR gates on VREG in the reference state, STATE low through 2 kohm
* S1 sits at VREG through its series PMOS and S2 is held low, as the gate driver
* holds them.
VSTATE state_src 0 dc 0
RSTATE state_src state 2k
XMP1A p1 enb vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1B s1 state p1 vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1A s1 state 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1B s1 enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2A p2 enb vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2B s2 s1 p2 vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2A s2 s1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2B s2 enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch gates, four behind 30 kohm on each line
* Each is a 91 um nfet_01v8 of 14 fingers with its channel at 0 V, as in the core.
XRL1 gl1 s1 0 sky130_fd_pr__res_high_po w=0.35 l={lrg}
XRL2 gl2 s1 0 sky130_fd_pr__res_high_po w=0.35 l={lrg}
XRL3 gl3 s1 0 sky130_fd_pr__res_high_po w=0.35 l={lrg}
XRL4 gl4 s1 0 sky130_fd_pr__res_high_po w=0.35 l={lrg}
XRC1 gc1 s2 0 sky130_fd_pr__res_high_po w=0.35 l={lrg}
XRC2 gc2 s2 0 sky130_fd_pr__res_high_po w=0.35 l={lrg}
XRC3 gc3 s2 0 sky130_fd_pr__res_high_po w=0.35 l={lrg}
XRC4 gc4 s2 0 sky130_fd_pr__res_high_po w=0.35 l={lrg}
XML1 0 gl1 0 0 sky130_fd_pr__nfet_01v8 w=91 l=0.15 nf=14 ad=13.195 as=15.08 pd=95.06 ps=108.64
XML2 0 gl2 0 0 sky130_fd_pr__nfet_01v8 w=91 l=0.15 nf=14 ad=13.195 as=15.08 pd=95.06 ps=108.64
XML3 0 gl3 0 0 sky130_fd_pr__nfet_01v8 w=91 l=0.15 nf=14 ad=13.195 as=15.08 pd=95.06 ps=108.64
XML4 0 gl4 0 0 sky130_fd_pr__nfet_01v8 w=91 l=0.15 nf=14 ad=13.195 as=15.08 pd=95.06 ps=108.64
XMC1 0 gc1 0 0 sky130_fd_pr__nfet_01v8 w=91 l=0.15 nf=14 ad=13.195 as=15.08 pd=95.06 ps=108.64
XMC2 0 gc2 0 0 sky130_fd_pr__nfet_01v8 w=91 l=0.15 nf=14 ad=13.195 as=15.08 pd=95.06 ps=108.64
XMC3 0 gc3 0 0 sky130_fd_pr__nfet_01v8 w=91 l=0.15 nf=14 ad=13.195 as=15.08 pd=95.06 ps=108.64
XMC4 0 gc4 0 0 sky130_fd_pr__nfet_01v8 w=91 l=0.15 nf=14 ad=13.195 as=15.08 pd=95.06 ps=108.64

* wiring estimates as in bit180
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
ac dec 20 10 10g
let loop = -v(tap)/v(fb)
wrdata loopgain.txt loop
.endc
.end
