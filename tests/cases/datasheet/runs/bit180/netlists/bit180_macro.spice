* bit180_macro, extracted by Magic
.subckt bit180_macro RFIN_P RFIN_N RFOUT_P RFOUT_N IND1 IND2 IND3 IND4 STATE EN VREF VDD VSS
Cw0 RFIN_P VSS 11f
Cw1 RFIN_N VSS 11f
Cw2 RFOUT_P VSS 14f
Cw3 RFOUT_N VSS 20f
Cw4 IND1 VSS 5.5f
Cw5 IND2 VSS 9f
Cw6 IND3 VSS 9f
Cw7 IND4 VSS 5.5f
Cw8 s1 xcore_gl1 3f
Cw9 s2 xcore_gc1 3f
Cw10 xcore_gl1 VSS 4f
Cw11 s1 s2 0.5f
Cw12 s1 VSS 3f
Cw13 s2 VSS 3f
Cw14 STATE VSS 6f
Cw15 EN enb 0.5f
Cw16 enb VSS 5f
Cw17 vreg VSS 106f
Cw18 VDD VSS 8f
Cw19 VDD xreg_ng 10f
Cw20 VREF VSS 4f
Cw21 fb VSS 1.5f
Cw22 fb xreg_ng 1f
Cw23 EN VSS 3f
Cw24 EN STATE 1f
.ends bit180_macro
