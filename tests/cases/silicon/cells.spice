* Overlaps built from a 50 aF/um fringe and 84.03 aF/um2 over the top plate, which
* is 2 um inside the capm edge. The core's two MIMs, of 10 x 12 and 14 x 8 um, each
* have their overlap alone (5.43344 and 4.7612 fF). The regulator's two 20 x 20 um
* MIMs (24.71168 fF each) are lumped with 4 fF of other coupling over two
* capacitors, and its 10 x 10 um MIM (4.22508 fF) with 1 fF.

.subckt regulator VDD VREG VSS
X1 VREG VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X2 VREG VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X3 x VREG sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 VREG VSS 40e-15
C1 VSS VREG 13.42336f
C2 VREG x 5.22508e-15
C3 VDD VSS 2e-15
.ends regulator

.subckt gate_driver S1 S2 VSS
C0 S1 VSS 1e-15
.ends gate_driver

.subckt lattice_core RFOUT_P RFOUT_N VSS
X1 b1 RFOUT_P sky130_fd_pr__cap_mim_m3_1 l=12 w=10
X2 b2 RFOUT_N sky130_fd_pr__cap_mim_m3_1 l=8 w=14
C0 RFOUT_P b1 5.43344e-15
C1 b2 RFOUT_N 4.7612e-15
C2 RFOUT_P VSS 30e-15
.ends lattice_core
