* bit180 regulator

.subckt regulator VDD VREF TAP FB VREG VSS

* tail bias, 4 uA in the diode and 8 uA in the tail at tt
* The diode current comes straight from VDD through 300 kohm, so the bias rises
* with the supply and needs no start-up circuit. The tail is two unit devices
* because its current sets the slew of the pass gate at start-up.
XRB VDD NB VSS sky130_fd_pr__res_high_po w=0.35 l=300
XM6 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5A NT NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5B NT NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* error amplifier
* FB sits on the diode side of the mirror, so a rising VREG lifts the pass gate.
* The long, narrow input pair runs in strong inversion: its low gm keeps the
* crossover down while the tail current still slews the gate quickly at start-up.
* The mirror is low-threshold because pfet_01v8 needs over 1.2 V of gate drive for
* a few uA at ss_cold, which VDD = 1.62 V cannot give.
XM1 ND FB NT VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 NG VREF NT VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 ND ND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 NG ND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pass device
* Low threshold, so 50 uA flows with 0.185 V of headroom at ss_cold while the gate
* stays well above the amplifier's lowest output. The 1 um length keeps its leakage
* at ff and 85 C below the divider current, which it would otherwise exceed with the
* gate only 0.17 V below VDD. It idles at the divider current.
XMP VREG NG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Miller compensation, 12 pF behind 30 kohm
XRZ NG NZ VSS sky130_fd_pr__res_high_po w=0.35 l=29.4
XCC1 NZ VREG sky130_fd_pr__cap_mim_m3_1 w=50 l=60
XCC2 NZ VREG sky130_fd_pr__cap_mim_m3_1 w=50 l=60

* gate to supply, 15 pF
* This holds the pass gate near VDD while the supply ramps, which keeps VREG from
* running past its target before the amplifier wakes. It also makes the gate follow
* supply ripple, which adds about 7 dB of rejection at 20 MHz.
XCF1 VDD NG sky130_fd_pr__cap_mim_m3_1 w=50 l=75
XCF2 VDD NG sky130_fd_pr__cap_mim_m3_1 w=50 l=75

* divider, seven equal 40 kohm units, tap at 6/7
XRD1 VREG TAP VSS sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD2 TAP D2 VSS sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD3 D2 D3 VSS sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD4 D3 D4 VSS sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD5 D4 D5 VSS sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD6 D5 D6 VSS sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD7 D6 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=39.2

* output capacitor, 25 pF
XCO1 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=70
XCO2 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=70
XCO3 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=70

* wiring estimates
CWG NG VSS 5f
CWF FB VSS 2f

.ends regulator
