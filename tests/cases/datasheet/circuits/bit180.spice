* synthetic bit180 with its macro and inductors
.subckt bit180 RFIN_P RFIN_N RFOUT_P RFOUT_N STATE EN VREF VDD VSS
Xmacro RFIN_P RFIN_N RFOUT_P RFOUT_N IND1 IND2 IND3 IND4 STATE EN VREF VDD VSS bit180_macro
XL1 IND1 RFOUT_P inductor_q10
XL2 IND2 RFOUT_N inductor_q10
XL3 IND3 RFOUT_N inductor_q10
XL4 IND4 RFOUT_P inductor_q10
.ends bit180
