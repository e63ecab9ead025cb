* bit180 gate driver

.subckt gate_driver STATE S1 S2 VREG VSS

* invert STATE onto S1
* STATE swings to VDD, above VREG, so the PMOS is fully off when STATE is high
XMP1 S1 STATE VREG VREG sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 S1 STATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* invert S1 onto S2
XMP2 S2 S1 VREG VREG sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 S2 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring estimates
CW1 S1 VSS 3f
CW2 S2 VSS 3f

.ends gate_driver
