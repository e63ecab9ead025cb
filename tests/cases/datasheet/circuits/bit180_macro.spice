* synthetic bit180_macro with its three blocks
.subckt bit180_macro RFIN_P RFIN_N RFOUT_P RFOUT_N IND1 IND2 IND3 IND4 STATE EN VREF VDD VSS
Xreg VDD VREF FB FB VREG EN ENB VSS regulator
Xdrv STATE EN ENB S1 S2 VREG VDD VSS gate_driver
Xcore RFIN_P RFIN_N RFOUT_P RFOUT_N IND1 IND2 IND3 IND4 S1 S2 VSS lattice_core
.ends bit180_macro
