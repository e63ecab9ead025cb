* synthetic lattice_core ports
.subckt lattice_core RFIN_P RFIN_N RFOUT_P RFOUT_N IND1 IND2 IND3 IND4 S1 S2 VSS
.ends lattice_core
