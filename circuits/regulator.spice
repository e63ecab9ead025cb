* bit180 regulator

.subckt regulator VDD VREF TAP FB VREG EN ENB VSS

* tail bias, 4 uA in the diode and 8 uA in the tail at tt
* The diode current comes straight from VDD through 300 kohm, so the bias rises
* with the supply and needs no start-up circuit. The tail is two unit devices
* because its current sets the slew of the pass gate at start-up.
XRB NR NB VSS sky130_fd_pr__res_high_po w=0.35 l=300
XM6 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5A NT NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5B NT NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* error amplifier
* FB sits on the diode side of the mirror, so a rising VREG lifts the pass gate.
* The long, narrow input pair runs in strong inversion: its low gm keeps the
* crossover down while the tail current still slews the gate quickly at start-up.
* The mirror is low-threshold because pfet_01v8 needs over 1.2 V of gate drive for
* a few uA at ss_cold, which VDD = 1.62 V cannot give. It is wide and 2 um long
* for a low saturation voltage, because at ff, 85 C and no load the pass gate sits
* only 0.3 V below VDD. An 8/4 mirror fell out of saturation there and left VREG
* 1.4 % low at 1.98 V.
XM1 Y FB NT VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 X VREF NT VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 ND ND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4 NG ND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascodes of the input pair, gates on VREF through a sleep switch
* The compensation current enters at X, a low-impedance node set by VREF, so the
* pass gate sees only the mirror and the cascode above the loop's crossover and
* follows VDD. Miller feedback straight onto the gate made it swing against the
* supply there and left 1 dB of rejection near 200 kHz. Low threshold leaves the
* pair about 0.28 V of drain-source voltage at ss_cold.
XMC1 ND VC Y VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 NG VC X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* keep-alive current, 1.3 uA from VDD into each side of the mirror
* While the loop slews at start-up, the compensation capacitor takes the whole
* tail current. Without these sources the output cascode then cut off, X rose
* about 0.24 V, and its return drew VREG down 27 to 38 mV before it settled. The
* current into NG keeps that cascode conducting, and the matched current into ND
* keeps the pair balanced. 1 uA still let VREG fall 15 to 31 mV at ff, 85 C, 1.62 V
* and vref 1.23 V, and more slows the start-up at ss_hot.
XMNB VP NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU1 ND VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMU2 NG VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pass device
* Low threshold, so 50 uA flows with 0.185 V of headroom at ss_cold while the gate
* stays well above the amplifier's lowest output. The 1.5 um length halves the
* output conductance of a 1 um device, which sets the supply feedthrough near the
* crossover at ss_cold, and keeps its leakage at ff and 85 C below the divider
* current. It idles at the divider current.
XMP VREG NG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* compensation, 12 pF from VREG into the cascode source
* The current buffer leaves no right-half-plane zero, so no nulling resistor.
* Every MIM of the block is the same 1.2 pF unit of the drawn array, so ten here.
XCC1 X VREG sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCC2 X VREG sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCC3 X VREG sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCC4 X VREG sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCC5 X VREG sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCC6 X VREG sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCC7 X VREG sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCC8 X VREG sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCC9 X VREG sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCC10 X VREG sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

* gate to supply, 10.8 pF
* This holds the pass gate near VDD while the supply ramps, which keeps VREG from
* running past its target before the amplifier wakes (5.6 pF let it overshoot by
* 133 mV at ss_hot), and keeps the gate on VDD above the crossover. The top plate
* is on NG, so the VDD bottom plate shields the gate from the substrate.
XCF1 NG VDD sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCF2 NG VDD sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCF3 NG VDD sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCF4 NG VDD sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCF5 NG VDD sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCF6 NG VDD sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCF7 NG VDD sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCF8 NG VDD sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCF9 NG VDD sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

* divider, seven equal 40 kohm units, tap at 6/7
XRD1 VREG TAP VSS sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD2 TAP D2 VSS sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD3 D2 D3 VSS sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD4 D3 D4 VSS sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD5 D4 D5 VSS sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD6 D5 D6 VSS sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD7 D6 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=39.2

* output capacitor, 34.8 pF
* Each STATE edge takes about 0.6 pC from it before the loop can answer. With
* 25 pF the on-gates sat 1.5 % below target 50 ns after an edge at ff_cold.
XCO1 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO2 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO3 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO4 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO5 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO6 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO7 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO8 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO9 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO10 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO11 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO12 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO13 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO14 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO15 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO16 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO17 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO18 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO19 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO20 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO21 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO22 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO23 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO24 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO25 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO26 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO27 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO28 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCO29 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

* sleep switches, on while EN is low
* The bias is cut at the top of its resistor and its diode held low, so the tail
* and the keep-alive sources carry nothing. The pass gate is held at VDD, and VREG
* falls through the divider in about 13 us. The cascode gates are taken off VREF
* and grounded, and X is held at VSS, so the 12 pF keeps no charge that would pull
* VREG below ground at the next wake. With the cascodes on VREF in sleep, X leaked
* up to 1 V, and its fall at the wake drew VREG down to -0.12 V.
XMSR NR ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSB NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSG NG EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSC VC ENB VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSV VC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSX X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends regulator
