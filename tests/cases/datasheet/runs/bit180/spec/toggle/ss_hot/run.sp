* run at ss_hot, synthetic toggle deck for the datasheet tests
VSTATE state_src 0 dc 0 pulse(0 {vdd} 2u 100p 100p {1u-100p} 2u 5)
RSTATE state_src state 2k
