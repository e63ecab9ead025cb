* regulator, extracted by Magic
.subckt regulator VDD VREF TAP FB VREG EN ENB VSS
C0 VREF VSS 2f
C1 TAP VSS 1f
C2 FB ng 1f
C3 VREG VSS 100f
C4 VDD ng 10f
C5 EN VSS 1f
C6 ENB VSS 1f
.ends regulator
