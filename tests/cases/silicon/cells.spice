* Two MIMs of 10 x 10 um in the core, each with its overlap alone (7 fF), and
* three in the regulator, whose 21 fF of overlap Magic lumps with 5 fF of other
* coupling, split over two capacitors

.subckt regulator VDD VREG VSS
X1 VREG VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 VREG VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 x VREG sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 VREG VSS 14e-15
C1 VSS VREG 4f
C2 VREG x 8e-15
C3 VDD VSS 2e-15
.ends regulator

.subckt gate_driver S1 S2 VSS
C0 S1 VSS 1e-15
.ends gate_driver

.subckt lattice_core RFOUT_P RFOUT_N VSS
X1 b1 RFOUT_P sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 b2 RFOUT_N sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 RFOUT_P b1 7e-15
C1 b2 RFOUT_N 7e-15
C2 RFOUT_P VSS 30e-15
.ends lattice_core
