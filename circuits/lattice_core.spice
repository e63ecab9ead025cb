* bit180 lattice switch core

.subckt lattice_core RFIN_P RFIN_N RFOUT_P RFOUT_N IND1 IND2 IND3 IND4 S1 S2 VSS

* switches, 14 fingers of 6.5 um
* 91 um holds the loss at ss_hot near 2.0 dB. A wider switch lowers the loss but
* its off capacitance and junctions pull the L arm towards resonance and cost
* match, and a narrower one the reverse. nfsw must stay even: the nfsw/2 inner
* strips are drains on the RFIN side and the nfsw/2+1 strips with both outer
* ends are sources on the arm side.
.param wsw=91 nfsw=14 lsw=0.15
.param wfinger={wsw/nfsw}
.param adsw={nfsw/2*wfinger*0.29} pdsw={nfsw/2*2*(wfinger+0.29)}
.param assw={(nfsw/2+1)*wfinger*0.29} pssw={(nfsw/2+1)*2*(wfinger+0.29)}

* MIM, 14.88 x 17 um (0.52 pF at tt), with 5.1 nH outside the core
* sqrt(L/C) stays near 100 ohm, but the arms cross over near 3 GHz rather than
* the textbook 1.4 GHz. With 11.3 nH and 1.70 pF the off switch, the junctions and
* the wiring pulled the L arm's self-resonance down towards 4 GHz, which cost
* match at the top of the band. The smaller L and C move that resonance up and
* away. Sweeps of L, C and wsw on the extracted core at the four corners put the
* balance here.
.param wmim=14.88 lmim=17

* gate resistors 30 kohm, channel bias resistors 75 kohm, at 325 ohm/sq
* 30 kohm keeps each gate floating at RF down to 0.5 GHz, with a gate time
* constant near 3 ns.
.param lrg=31.3 lrb=79.8

* port bias, in every arm
* Each arm biases the RFIN port and the RFOUT port that it touches through two
* lrb units in series (150 kohm), so every port still sees 75 kohm through its
* two arms. Two units rather than one long resistor fit the arm's edge and put
* only one unit's end capacitance on the port.

* arm 1, series RFIN_P to RFOUT_P
XML1 RFIN_P GL1 IND1 VSS sky130_fd_pr__nfet_01v8 w={wsw} l={lsw} nf={nfsw} ad={adsw} as={assw} pd={pdsw} ps={pssw}
XMC1 RFIN_P GC1 B1 VSS sky130_fd_pr__nfet_01v8 w={wsw} l={lsw} nf={nfsw} ad={adsw} as={assw} pd={pdsw} ps={pssw}
XC1 B1 RFOUT_P sky130_fd_pr__cap_mim_m3_1 w={wmim} l={lmim}
XRGL1 GL1 S1 VSS sky130_fd_pr__res_high_po w=0.35 l={lrg}
XRGC1 GC1 S2 VSS sky130_fd_pr__res_high_po w=0.35 l={lrg}
XRB1 B1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}
XRBI1A RFIN_P BI1 VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}
XRBI1B BI1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}
XRBO1A RFOUT_P BO1 VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}
XRBO1B BO1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}

* arm 2, series RFIN_N to RFOUT_N
XML2 RFIN_N GL2 IND2 VSS sky130_fd_pr__nfet_01v8 w={wsw} l={lsw} nf={nfsw} ad={adsw} as={assw} pd={pdsw} ps={pssw}
XMC2 RFIN_N GC2 B2 VSS sky130_fd_pr__nfet_01v8 w={wsw} l={lsw} nf={nfsw} ad={adsw} as={assw} pd={pdsw} ps={pssw}
XC2 B2 RFOUT_N sky130_fd_pr__cap_mim_m3_1 w={wmim} l={lmim}
XRGL2 GL2 S1 VSS sky130_fd_pr__res_high_po w=0.35 l={lrg}
XRGC2 GC2 S2 VSS sky130_fd_pr__res_high_po w=0.35 l={lrg}
XRB2 B2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}
XRBI2A RFIN_N BI2 VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}
XRBI2B BI2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}
XRBO2A RFOUT_N BO2 VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}
XRBO2B BO2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}

* arm 3, cross RFIN_P to RFOUT_N
XML3 RFIN_P GL3 IND3 VSS sky130_fd_pr__nfet_01v8 w={wsw} l={lsw} nf={nfsw} ad={adsw} as={assw} pd={pdsw} ps={pssw}
XMC3 RFIN_P GC3 B3 VSS sky130_fd_pr__nfet_01v8 w={wsw} l={lsw} nf={nfsw} ad={adsw} as={assw} pd={pdsw} ps={pssw}
XC3 B3 RFOUT_N sky130_fd_pr__cap_mim_m3_1 w={wmim} l={lmim}
XRGL3 GL3 S2 VSS sky130_fd_pr__res_high_po w=0.35 l={lrg}
XRGC3 GC3 S1 VSS sky130_fd_pr__res_high_po w=0.35 l={lrg}
XRB3 B3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}
XRBI3A RFIN_P BI3 VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}
XRBI3B BI3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}
XRBO3A RFOUT_N BO3 VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}
XRBO3B BO3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}

* arm 4, cross RFIN_N to RFOUT_P
XML4 RFIN_N GL4 IND4 VSS sky130_fd_pr__nfet_01v8 w={wsw} l={lsw} nf={nfsw} ad={adsw} as={assw} pd={pdsw} ps={pssw}
XMC4 RFIN_N GC4 B4 VSS sky130_fd_pr__nfet_01v8 w={wsw} l={lsw} nf={nfsw} ad={adsw} as={assw} pd={pdsw} ps={pssw}
XC4 B4 RFOUT_P sky130_fd_pr__cap_mim_m3_1 w={wmim} l={lmim}
XRGL4 GL4 S2 VSS sky130_fd_pr__res_high_po w=0.35 l={lrg}
XRGC4 GC4 S1 VSS sky130_fd_pr__res_high_po w=0.35 l={lrg}
XRB4 B4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}
XRBI4A RFIN_N BI4 VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}
XRBI4B BI4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}
XRBO4A RFOUT_P BO4 VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}
XRBO4B BO4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l={lrb}

.ends lattice_core
