* Overlaps built from a 50 aF/um fringe and 84.03 aF/um2 over the top plate, which
* is 2 um inside the capm edge. The core's two MIMs, of 10 x 12 and 14 x 8 um, each
* have their overlap alone (5.43344 and 4.7612 fF). The regulator's two 20 x 20 um
* MIMs (24.71168 fF each) are lumped with 4 fF of other coupling over two
* capacitors, and its 10 x 10 um MIM (4.22508 fF) with 1 fF. The macro holds the
* same five MIMs under flat names. Its wiring adds 0.5 fF beside the second core MIM,
* 6 fF beside the two 20 x 20 um MIMs, lumped in one capacitor, and 1.5 fF beside the
* 10 x 10 um MIM.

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

.subckt bit180_macro RFOUT_P RFOUT_N VDD VSS
X0 xcore_b1 RFOUT_P sky130_fd_pr__cap_mim_m3_1 l=10 w=12
X1 xcore_b2 RFOUT_N sky130_fd_pr__cap_mim_m3_1 l=8 w=14
X2 vreg VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X3 vreg VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X4 xreg_x vreg sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 RFOUT_P xcore_b1 5.43344e-15
Cw1 RFOUT_N xcore_b2 5.2612e-15
Cw2 VSS vreg 55.42336e-15
Cw3 vreg xreg_x 5.72508e-15
Cw4 VDD VSS 2e-15
Cw5 VSS xdrv_s1 1e-15
.ends bit180_macro
