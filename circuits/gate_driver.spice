* bit180 gate driver

.subckt gate_driver STATE EN ENB S1 S2 VREG VDD VSS

* invert EN onto ENB, on VDD
* ENB holds both lines low through the NOR pull-downs, whose gates must stay
* driven while VREG has collapsed in sleep.
XMPE ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNE ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S1 = NOR(STATE, ENB)
* STATE and ENB swing to VDD, above VREG, so the PMOS devices are fully off when
* their input is high. The series pair is twice the inverter's width.
XMP1A P1 ENB VREG VREG sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1B S1 STATE P1 VREG sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1A S1 STATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1B S1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S2 = NOR(S1, ENB)
XMP2A P2 ENB VREG VREG sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2B S2 S1 P2 VREG sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2A S2 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2B S2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gate_driver
