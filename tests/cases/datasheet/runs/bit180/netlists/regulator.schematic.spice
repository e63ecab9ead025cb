* regulator
