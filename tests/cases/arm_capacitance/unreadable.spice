* A resistor, which a capacitance-only extraction never holds
.subckt lattice_core RFIN_P RFIN_N RFOUT_P RFOUT_N IND1 IND2 IND3 IND4 S1 S2 VSS
X0 RFIN_P gl1 IND1 VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
C0 RFIN_P b1 7.78e-15
C1 IND1 VSS 1.88e-15
R2 gc1 VSS 3.29e-15
C3 b1 VSS 7.62e-15
C4 gl1 S2 1e-16
C5 RFOUT_P b1 59.2e-15
C6 RFIN_N b2 7.78e-15
C7 IND2 VSS 1.88e-15
C8 gc2 VSS 3.29e-15
C9 b2 VSS 7.62e-15
C10 gl2 S2 1e-16
C11 RFOUT_N b2 59.2e-15
C12 RFIN_P b3 7.78e-15
C13 IND3 VSS 1.88e-15
C14 gc3 VSS 3.29e-15
C15 b3 VSS 7.62e-15
C16 gl3 S1 1e-16
C17 RFOUT_N b3 59.2e-15
C18 RFIN_N b4 7.78e-15
C19 IND4 VSS 1.88e-15
C20 gc4 VSS 3.29e-15
C21 b4 VSS 7.62e-15
C22 gl4 S1 1e-16
C23 RFOUT_P b4 59.2e-15
C24 RFOUT_P VSS 39.2e-15
C25 RFOUT_N VSS 39.2e-15
C26 RFIN_P VSS 8.13e-15
C27 RFIN_N VSS 8.13e-15
C28 S1 VSS 34.5e-15
C29 S2 VSS 34.5e-15
C30 S1 S2 33.4e-15
.ends lattice_core
