* lattice_core, extracted by Magic
.subckt lattice_core RFIN_P RFIN_N RFOUT_P RFOUT_N IND1 IND2 IND3 IND4 S1 S2 VSS
C0 RFIN_P VSS 10f
C1 RFIN_N VSS 10f
C2 RFOUT_P VSS 12f
C3 RFOUT_N VSS 12f
C4 IND1 VSS 5f
C5 IND2 VSS 5f
C6 IND3 VSS 5f
C7 IND4 VSS 5f
C8 S1 gl1 3f
C9 S2 gc1 3f
C10 gl1 VSS 4f
.ends lattice_core
