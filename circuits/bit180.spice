* bit180 top level

.subckt bit180 RFIN_P RFIN_N RFOUT_P RFOUT_N STATE EN VREF VDD VSS

* supply and state
Xreg VDD VREF FB FB VREG EN ENB VSS regulator
Xdrv STATE EN ENB S1 S2 VREG VDD VSS gate_driver

* switch core
Xcore RFIN_P RFIN_N RFOUT_P RFOUT_N IND1 IND2 IND3 IND4 S1 S2 VSS lattice_core

* inductors, series arms then cross arms
XL1 IND1 RFOUT_P inductor_q10
XL2 IND2 RFOUT_N inductor_q10
XL3 IND3 RFOUT_N inductor_q10
XL4 IND4 RFOUT_P inductor_q10

* inductor leads, 30 fF each end
* The inductors sit outside the core, so extraction never sees these leads. Keep
* the estimates here after the core is drawn.
CLA1 IND1 VSS 30f
CLA2 IND2 VSS 30f
CLA3 IND3 VSS 30f
CLA4 IND4 VSS 30f
CLB1 RFOUT_P VSS 30f
CLB2 RFOUT_N VSS 30f
CLB3 RFOUT_N VSS 30f
CLB4 RFOUT_P VSS 30f

* wiring estimates, driver to core
CWS1 S1 VSS 20f
CWS2 S2 VSS 20f
CWREG VREG VSS 10f
CWENB ENB VSS 10f

.ends bit180
