bit180 gate driver alone

.param lrg=31.3
.param vsupply={vdd}
.param vgate={min(7/6*vref, vsupply)}
.csparam vsupply={vsupply}
.csparam vgate={vgate}

* VREG from the regulator's target, VDD for the EN inverter
VREG vreg 0 dc {vgate}
VDD vdd 0 dc {vdd}

* STATE rises at 20 ns, falls at 60 ns and rises again at 80 ns, EN falls at 100 ns
VSTATE state_src 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd})
RSTATE state_src state 2k
VEN en_src 0 dc {vdd} pulse({vdd} 0 100n 100p 100p 1 2)
REN en_src en 2k

XDUT state en enb s1 s2 vreg vdd 0 gate_driver

* next stage, four switch gates behind 30 kohm on each line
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

* wiring, driver to core, as in the top level
CWS1 s1 0 20f
CWS2 s2 0 20f

.save v(state) v(en) v(gl1) v(gc1)

.control
set num_threads=1
tran 20p 140n
* STATE rising turns S2's gates on and S1's off, falling the other way
meas tran t_on_s2 trig v(state) val=vsupply/2 rise=1 targ v(gc1) val=0.9*vgate rise=1
meas tran t_off_s1 trig v(state) val=vsupply/2 rise=1 targ v(gl1) val=0.1*vgate fall=1
meas tran t_on_s1 trig v(state) val=vsupply/2 fall=1 targ v(gl1) val=0.9*vgate rise=1
meas tran t_off_s2 trig v(state) val=vsupply/2 fall=1 targ v(gc1) val=0.1*vgate fall=1
* EN falling from STATE high takes S2's gates off, S1's stay off
meas tran t_disable trig v(en) val=vsupply/2 fall=1 targ v(gc1) val=0.1*vgate fall=2
let edge_ns = 1e9*t_on_s2
print edge_ns
let edge_ns = 1e9*t_off_s1
print edge_ns
let edge_ns = 1e9*t_on_s1
print edge_ns
let edge_ns = 1e9*t_off_s2
print edge_ns
let edge_ns = 1e9*t_disable
print edge_ns
.endc
.end
