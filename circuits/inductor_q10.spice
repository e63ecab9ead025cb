* Lumped inductor, Q = 10

* The inductors sit outside the drawn core, so every R and L below is a model
* element, not a kit device.
.subckt inductor_q10 A B l=5.1n

* series inductance and resistance
L0 A N1 {0.8044*l}
R0 N1 N2 {7.197e7*l}

* staggered R-L sections
* Time constants near 0.4, 2 and 11 GHz keep Re(Z) proportional to Im(Z), so the
* Q stays within 1 % of 10 from 0.2 to 10 GHz while the network stays causal.
L1 N2 N3 {0.1134*l}
R1 N2 N3 {3.012e8*l}
L2 N3 N4 {0.09365*l}
R2 N3 N4 {1.1562e9*l}
L3 N4 B {0.1261*l}
R3 N4 B {8.517e9*l}

.ends inductor_q10
