* Four equal arms, every capacitor's nets swapped, lines reversed, one split in two
.subckt lattice_core RFIN_P RFIN_N RFOUT_P RFOUT_N IND1 IND2 IND3 IND4 S1 S2 VSS
X0 RFIN_P gl1 IND1 VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
C0 S2 S1 33.4e-15
C1 VSS S2 34.5e-15
C2 VSS S1 34.5e-15
C3 VSS RFIN_N 8.13e-15
C4 VSS RFIN_P 8.13e-15
C5 VSS RFOUT_N
+ 39.2e-15
C6 VSS RFOUT_P 20e-15
C7 RFOUT_P VSS 19.2f
C8 b4 RFOUT_P 59.2e-15
C9 S1 gl4 1e-16
C10 VSS b4 7.62e-15
C11 VSS gc4 3.29e-15
C12 VSS IND4 1.88e-15
C13 b4 RFIN_N 7.78e-15
C14 b3 RFOUT_N 59.2e-15
C15 S1 gl3 1e-16
C16 VSS b3 7.62e-15
C17 VSS gc3 3.29e-15
C18 VSS IND3 1.88e-15
C19 b3 RFIN_P 7.78e-15
C20 b2 RFOUT_N 59.2e-15
C21 S2 gl2 1e-16
C22 VSS b2 7.62e-15
C23 VSS gc2 3.29e-15
C24 VSS IND2 1.88e-15
C25 b2 RFIN_N 7.78e-15
C26 b1 RFOUT_P 59.2e-15
C27 S2 gl1 1e-16
C28 VSS b1 7.62e-15
C29 VSS gc1 3.29e-15
C30 VSS IND1 1.88e-15
C31 b1 RFIN_P 7.78e-15
.ends lattice_core
