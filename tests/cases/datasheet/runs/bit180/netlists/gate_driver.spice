* gate_driver, extracted by Magic
.subckt gate_driver STATE EN ENB S1 S2 VREG VDD VSS
C0 STATE VSS 1f
C1 EN ENB 0.5f
C2 ENB VSS 2f
C3 S1 VSS 2f
C4 S2 VSS 2f
C5 VREG VSS 4f
C6 VDD VSS 3f
.ends gate_driver
