* synthetic bit180 ports
.subckt bit180 RFIN_P RFIN_N RFOUT_P RFOUT_N STATE EN VREF VDD VSS
.ends bit180
