* run at tt, synthetic idle deck for the datasheet tests
VSTATE state_src 0 dc 0
RSTATE state_src state 2k
VEN en_src 0 dc {vdd}
REN en_src en 2k
.end
