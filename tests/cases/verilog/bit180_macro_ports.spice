* bit180_macro ports

.subckt bit180_macro RFIN_P RFIN_N RFOUT_P RFOUT_N IND1 IND2 IND3 IND4 STATE EN VREF VDD VSS
.ends
