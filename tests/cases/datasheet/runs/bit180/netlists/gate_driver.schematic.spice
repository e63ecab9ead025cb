* gate_driver
