* bit180 top level

.subckt bit180 RFIN_P RFIN_N RFOUT_P RFOUT_N STATE EN VREF VDD VSS

* drawn macro: regulator, gate driver and switch core
Xmacro RFIN_P RFIN_N RFOUT_P RFOUT_N IND1 IND2 IND3 IND4 STATE EN VREF VDD VSS bit180_macro

* inductors, series arms then cross arms
XL1 IND1 RFOUT_P inductor_q10
XL2 IND2 RFOUT_N inductor_q10
XL3 IND3 RFOUT_N inductor_q10
XL4 IND4 RFOUT_P inductor_q10

* inductor leads, 30 fF each end
* The inductors sit outside the macro, so extraction never sees these leads.
CLA1 IND1 VSS 30f
CLA2 IND2 VSS 30f
CLA3 IND3 VSS 30f
CLA4 IND4 VSS 30f
CLB1 RFOUT_P VSS 30f
CLB2 RFOUT_N VSS 30f
CLB3 RFOUT_N VSS 30f
CLB4 RFOUT_P VSS 30f

.ends bit180
