* gate_driver, extracted by Magic
