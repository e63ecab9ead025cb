# bit180

bit180 is a wideband 180-degree phase-shifter bit for the beam-steering front end of a
SKY130 phased-array radio. It holds 180 degrees from 0.5 to 4 GHz on 100 ohm
differential ports. A switched high-pass/low-pass bit drifts away from its centre
frequency, so bit180 uses a balanced symmetric lattice instead. Each of its four arms
holds an inductor path and a MIM capacitor path, each behind an nfet_01v8 series
switch. In the reference state the series arms select L and the cross arms select C,
and the other state swaps them. Because every arm is the same structure, the swap
inverts S21 at every frequency, and only mismatch and asymmetry can move the phase
difference away from 180 degrees.

Two NOR gates set the switch gates from STATE. They run from VREG, which a
PMOS-pass regulator with a five-transistor OTA makes from the shared digital supply
and a bench reference, so that supply ripple from nearby logic does not modulate the
carrier. EN low turns every switch off, which isolates the RF path, and puts the
regulator to sleep. The OTA's input pair is cascoded, and the compensation capacitor feeds the
cascode's source rather than the pass gate, so the pass gate follows VDD where the
loop runs out of gain. Supply ripple from 10 kHz to 300 MHz reaches the switch
gates at least 33 dB down at the four corners in AC, and 100 mVpp of it at least
31 dB down, with up to 5.8 million state updates a second.

```
 VDD 1.62-1.98 V (shared digital)      VREF 1.2 V (bench reference)
      |                                    |
 +----v------------------------------------v----+
 | regulator: cascoded 5T OTA, PMOS pass,       |---- VREG 1.4 V
 | divider, Cout, sleep switches                |       |
 +----------------------------------------------+       |
 EN  ----+---------------------------------- ENB ---+   |
 STATE --+-> gate_driver: S1 = NOR(STATE, ENB), <---+---+
             S2 = NOR(S1, ENB), ENB inverter on VDD
                 | S1, S2
 +---------------v------------------------------+
 | lattice_core: 8 nfet_01v8 switches,          |
 | 4 cap_mim_m3_1, res_high_po gate and channel |
 | bias resistors                               |
 +--+---------+---------+---------+-------------+
    RFIN_P/N  RFOUT_P/N  IND1..4 --- 4 lumped inductors, 5.1 nH, Q = 10
```

The three blocks are drawn as one hard macro, bit180_macro, with its LEF and Verilog
views, and the four inductors are placed outside it.

## Results

Every row of the specification is judged by `signoff run signoff/bit180.toml`. The
benches of the whole bit simulate Magic's flat extraction of bit180_macro
(capacitance only), which holds the regulator, the gate driver and the switch core
with the wiring between them. Two benches build their circuits from the blocks and
run on the blocks' own extractions, joined by the macro's schematic without wiring
between them: loopgain, which breaks the regulator's loop between TAP and FB, and the
model bench, which fits the core alone. The extracted columns below come from that
run, made by `.ci/run` in a clean clone at commit 65026b3. The schematic column comes
from doc/records/schematic.csv, which `make record-schematic` writes from one `signoff
sim --schematic` run of every bench but the model at the four corners, where the macro
and every block are their schematics. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
85 C) and ff_cold (1.98 V, -40 C), with vref moved by 2.5 % to 1.23 V at
the cold corners, the side that leaves the regulator the least headroom, and to 1.17 V at
ss_hot, the side that leaves the switches the least gate drive.

The datasheet, doc/datasheet.md, gives every figure with its least, typical and
greatest value over the corners, its source and its run, with the main curves and a
guide to using the IP. `make datasheet` writes it from the last `make test` and the
records.

| Figure | Bench | Schematic, worst corner | Extracted, tt | Extracted, worst corner | Limit |
|---|---|---|---|---|---|
| Phase difference, 0.5 to 4 GHz | sparam | 180.00 deg (every corner) | 180.00 deg | 180.00 deg (every corner) | 176 to 184 deg |
| Phase difference, 30 mismatch samples | sparam | 179.99 to 180.01 deg | 179.99 to 180.02 deg | | 176 to 184 deg |
| Insertion loss, worse state | sparam | 2.10 dB (ss_hot) | 1.70 dB | 2.08 dB (ss_hot) | at most 3.5 dB |
| Amplitude imbalance | sparam | 0.000 dB | 0.000 dB | 0.000 dB (every corner) | at most 0.5 dB |
| S11 and S22, both states | sparam | -15.0 dB (ss_hot) | -15.0 dB | -14.6 dB (ss_hot) | at most -10 dB |
| Spur, 100 mVpp at 20 MHz on VDD | ripple | -109.4 dBc (ss_hot) | -111.0 dBc | -107.7 dBc (ss_hot) | at most -55 dBc |
| State change to within 2 degrees | switching | 5.7 ns (ss_cold) | 6.3 ns | 8.1 ns (ss_cold) | at most 50 ns |
| Carrier flip in transient | function | 179.98 deg (ss_hot) | 179.98 to 179.99 deg | 179.97 deg (ss_hot) | 176 to 184 deg |
| Carrier after EN falls, against the carrier before | function | -76.8 dB (ss_hot) | -95.9 dB | -78.5 dB (ss_hot) | at most -40 dB |
| Power handling at 2.4 GHz | stress | 5.03 dBm (ff_cold) | 5.21 dBm | 4.84 dBm (ff_cold) | at least 4 dBm |
| Isolation with EN low, 0.5 to 4 GHz | isolation | below the -240 dB floor (the bridge is exact) | 111.2 dB | 110.9 dB (ff_cold) | at least 40 dB |
| Isolation with EN low, 30 mismatch samples | isolation | 74.7 dB | 82.3 dB | | at least 40 dB |
| EN falling to the carrier 30 dB down, from STATE high | disable | 4.7 ns (ss_hot) | 4.6 ns | 5.3 ns (ss_hot) | at most 50 ns |
| Supply current | idle | 18.9 uA (tt) | 18.8 uA | | at most 120 uA |
| Supply current with EN low, VREF present | sleep | 0.002 uA (ss_hot) | 0.0006 uA | 0.002 uA (ss_hot) | at most 1 uA |
| Regulator phase margin, 0 / 50 uA load | loopgain | 61.6 deg (ff_cold, 0 uA) | 64.4 / 88.1 deg | 61.6 deg (ff_cold, 0 uA) | at least 45 deg |
| Regulator output error, 0 / 50 uA load | loopgain | 0.28 % (ss_hot, 50 uA) | 0.09 / 0.22 % | 0.31 % (ss_hot, 50 uA) | at most 1 % |
| Regulator output error at ff and 85 C, 1.62 and 1.98 V | loopgain | 0.38 % (1.62 V, vref 1.23 V, 50 uA) | | 0.39 % (1.62 V, vref 1.23 V, 50 uA) | at most 1 % |
| Start-up time to within 2 % | startup | 7.00 us (ss_hot) | 5.33 us | 7.64 us (ss_hot) | at most 10 us |
| Start-up overshoot | startup | 3.6 mV (ff_cold) | 2.7 mV | 3.6 mV (ff_cold) | at most 100 mV |
| Start-up fall below its running peak before the 2 % band | startup | 0 mV | 0 mV | 0 mV | at most 10 mV |
| Wake time to within 2 % after EN rises | wake | 6.20 us (ss_hot) | 4.53 us | 6.84 us (ss_hot) | at most 10 us |
| Wake overshoot | wake | 3.6 mV (ff_cold) | 2.7 mV | 3.6 mV (ff_cold) | at most 100 mV |
| Wake fall below its running peak before the 2 % band | wake | 0.6 mV (ff_cold) | 0.6 mV | 0.8 mV (ff_cold) | at most 10 mV |
| Rejection from VDD to an on-gate, 10 kHz to 300 MHz, 0 / 5 uA load | rejection | 33.3 dB (ss_cold, 5 uA) | 39.9 / 39.5 dB | 33.1 dB (ss_cold, 5 uA) | at least 20 dB |
| Rejection of 100 mVpp at 200 kHz, 647 kHz and 20 MHz in transient, 5 uA load | gate_ripple | 31.9 dB (ss_cold, 647 kHz) | 40.8 dB (647 kHz) | 31.8 dB (ss_cold, 647 kHz) | at least 20 dB |
| On-gate droop 50 ns after a STATE edge, 1 MHz updates | toggle | 1.16 % (ff_cold) | 1.36 % | 1.44 % (ff_cold) | at most 2 % |
| Input P1dB (stretch) | p1db | 12.64 dBm (ff_cold) | 13.12 dBm | | at least 6 dBm |
| Whole bit's phase difference from 180 degrees at 2.4 GHz | model | | 0.000 deg | 0.000 deg (every corner) | at most 1 deg |
| Model against transistors, reference S21 phase at 2.4 GHz | model | | 0.006 deg | 0.013 deg (ff_cold) | at most 1 deg |
| Model against transistors, loss at 2.4 and 4 GHz | model | | 0.016 dB | 0.020 dB (ff_cold) | at most 0.2 dB |
| Model against transistors, 20 MHz spur | model | | 0.37 dB | 0.37 dB (tt) | at most 3 dB |
| Model's spur, 100 mVpp at 20 MHz | model | | -110.9 dBc | -108.0 dBc (ss_hot) | at most -55 dBc |
| Model's worst spur, 100 mVpp from 10 kHz to 300 MHz | model | | -91.0 dBc | -88.8 dBc (ss_hot, 178 kHz) | at most -55 dBc |
| Transistors' rejection from VDD to the on-gates at 20 MHz | model | | 59.8 dB | 59.0 dB (ff_cold) | at least 20 dB |

The model rows come from the model bench of the same run and compare bit180model
with the whole bit on the blocks' extractions. Earlier runs showed up to 0.7 degrees of
phase difference and 0.11 dB of imbalance at ss_hot from the switches' zero
drain-source voltage, a simulation artefact that depends on residues of the operating
point (doc/failures.md). The sparam and core decks now put 1 pV of DC on both port 1
sources, which gives every switch a definite drain-source voltage in both states.

The regulator rows, the output error at ff and 85 C, the start-up fall, the enable's
rows (isolation, the carrier after EN falls, disable, sleep current and wake), both
rejection rows, the droop, the power handling and every model row but the phase
difference are project rows. The output error at ff and 85 C is a crossing of the specification's ranges. It
is held on the ff_cold corner with the temperature and supply moved, at both supply
ends and with both vref tolerances. The AC rejection is held with no load on VREG and
with 5 uA, the drivers' average current at 5.8 million state updates a second. The
transient rejection puts 100 mVpp on VDD near the loop's crossover and at 20 MHz,
because the troughs of a large ripple at the low supply nearly take the pass device
out of saturation, and it is 1.3 dB below the AC figure at ss_cold. The droop toggles
STATE ten times at the 1 MHz update rate that the datasheet states.

The core alone is judged by `signoff run signoff/lattice_core.toml` at tt, ss_hot and
ff_cold. It passes DRC in the kit's KLayout deck and in Magic's full rules with zero
errors, matches its schematic in LVS, and holds its phase difference on the extracted
netlist. The macro has its own configuration as well (see Macro).

| Figure of the drawn core | Value | Limit |
|---|---|---|
| Phase difference of the core alone, 0.5 to 4 GHz | 180.00 deg (tt, ss_hot, ff_cold) | 176 to 184 deg |
| Area | 13,642 um2 (116.8 x 116.8 um) | |
| Extracted wiring capacitance, all nets | 394 fF | |

### RF margins

A shifter of five or six bits cascades this bit, so its designer needs each bit's
loss and match well inside the specification's limits. Two goals of the
configuration (`[[goal]]` in signoff/bit180.toml) hold the worst insertion loss to at
most 2.2 dB and the worst S11 and S22 to at most -14 dB over the four corners on the
extracted macro. The run above gives 2.08 dB and -14.63 dB, both at ss_hot. At the
crossings outside the locked corners, slow transistors with low passives give the
worst match, -12.74 dB at 85 C and -13.01 dB at -40 C (doc/crossings.md), inside the
specification's -10 dB but outside the goal, which binds the locked corners only.

### Power handling

The switches' bodies sit on VSS and their channels at 0 V DC, so their drains and
sources follow the RF swing below ground. The stress bench drives the bit in the
reference state at 2.4 GHz from 0 to 12 dBm of available power in 1 dB steps, and
finds the largest power at which no drain or source junction of the eight switches is
forward-biased by more than 0.4 V against its body and no two terminals of a switch
are more than 1.98 V apart. The inverted state is the same four arms with their roles
exchanged, so it stresses the other switches in the same way. The project row
power_handling holds the figure to at least 4 dBm at every corner.

| Corner | Power handling | Junction limit reached | Terminal limit reached | Forward bias at 6 dBm | Off switch drain-source at 6 dBm |
|---|---|---|---|---|---|
| tt | 5.21 dBm | 5.21 dBm | 10.15 dBm | 0.438 V | 0.636 V |
| ss_cold | 5.18 dBm | 5.18 dBm | 10.00 dBm | 0.439 V | 0.609 V |
| ss_hot | 5.58 dBm | 5.58 dBm | 11.12 dBm | 0.419 V | 0.597 V |
| ff_cold | 4.84 dBm | 4.84 dBm | 9.16 dBm | 0.458 V | 0.679 V |

The figures come from the stress bench of the run above (extracted macro). The
forward bias binds at every corner, at the sources of the off inductor switches of the
cross arms (IND3 and IND4), which swing further below ground than the input port. The
terminal limit is reached first between the gate of an on capacitor switch, which
sits at VREG with the RF swing on top, and its body. Between the power handling and
the input P1dB (12.78 to 14.38 dBm over the corners, doc/records/p1db.csv) the
junctions conduct into the substrate on every negative peak, beside the logic that
shares it, and that conduction is what compresses the gain at the P1dB. The P1dB is
therefore no operating level, and the datasheet tells you to keep the input below the
power handling.

![S-parameters over the corners](doc/sparam.png)

![Rejection from VDD to an on-gate over the corners](doc/rejection.png)

![Isolation with EN low over the corners](doc/isolation.png)

![Regulator start-up over the corners](doc/startup.png)

![Wake after EN rises over the corners](doc/wake.png)

The plots are made by `doc/plots.py` from the sparam, rejection, isolation, startup and
wake benches of the last `signoff run signoff/bit180.toml`, on the extracted macro.
The rejection is the transistors' AC transfer from VDD to the gate of an
on switch inside the core, the worse state at each frequency, with no load and with
5 uA on VREG.

![Spur against ripple frequency](doc/records/spur_vs_ripple.png)

The spur against ripple frequency is the model's (`make record-spur`), with the
transistors' spur at 20 MHz marked, and it is described under Records.

Each block's shortest bench was also run at the crossings that the specification's
ranges allow (slow and cold, fast and hot at low supply, and slow or fast transistors
against the opposite passives), on the extractions that sign-off uses, by `make
crossings`. Every figure met its row, and doc/crossings.md lists them all. The crossing of ff, 85 C,
1.62 V and vref 1.23 V once showed a start-up stall, which the keep-alive current now
prevents (doc/failures.md). The thinnest margins there are a match of -12.7 dB with
slow transistors and low passives at 85 C, and a least rejection of 24.8 dB with 5 uA
of load at ff, 85 C, 1.62 V and vref 1.23 V. The stress bench runs at every crossing
and gives a power handling of 4.97 to 5.18 dBm.

## Ports

| Port | Kind | Description |
|---|---|---|
| RFIN_P, RFIN_N | RF | 100 ohm differential, held at 0 V DC by the core's bias resistors |
| RFOUT_P, RFOUT_N | RF | 100 ohm differential, same bias, nearly reciprocal (both directions are measured) |
| STATE | input | 0 selects the reference state, 1 the inverted state, CMOS levels of VDD |
| EN | input | 1 runs the bit, 0 turns every switch off (isolation) and the regulator off (sleep), CMOS levels of VDD |
| VREF | input | 1.2 V reference, high impedance (gate of the OTA) |
| VDD | supply | shared digital supply, 1.62 to 1.98 V |
| VSS | ground | substrate and RF ground |
| IND1 to IND4 | inductor | one pin for each arm's inductor, which returns to an RFOUT pin (see Macro) |

EN and STATE set one of three modes. S1 drives the inductor switches of the series
arms and the capacitor switches of the cross arms, and S2 the other four. A driver
output that is high sits at VREG.

| Mode | EN | STATE | S1 | S2 | Switches on | VREG | RF path |
|---|---|---|---|---|---|---|---|
| Reference | 1 | 0 | VREG | 0 | series arms' L switches, cross arms' C switches | 7/6 of VREF | reference state |
| Inverted | 1 | 1 | 0 | VREG | series arms' C switches, cross arms' L switches | 7/6 of VREF | S21 inverted |
| Isolated and asleep | 0 | either | 0 | 0 | none | 0 V | isolated, both ports reflect |

## Macro

![Layout of bit180_macro](doc/bit180_macro.png)

bit180 is delivered as one hard macro, bit180_macro, of 306.8 x 306.8 um. It is
drawn by layout/bit180_macro.py, which places the GDS of the three drawn blocks and
joins them with straight metal. The switch core sits in the lower right corner, the
regulator above the left part and the gate driver between them. `make layout` writes
build/gds/bit180_macro.gds and its LEF view (CLASS BLOCK), build/lef/bit180_macro.lef,
and the macro is drawn again whenever a block's GDS changes. Neither is committed.
The LEF obstructs the drawn shapes on li1 to met5, so route around the macro.
verilog/bit180_macro.v is the view for a digital top level. It lists the ports in the
LEF's order, the RF and IND pins as inout, and VDD and VSS under `USE_POWER_PINS`.
tests/test_verilog_view.py compiles it with Icarus and compares its ports with the
macro's subcircuit.

| Pin | Layer | Edge | Position along the edge (um) |
|---|---|---|---|
| RFIN_P | met5 | bottom | 214.4 |
| IND1 | met5 | bottom | 219.75 |
| RFOUT_P | met5 | bottom and right | 260.9 (bottom), 45.9 (right) |
| IND4 | met5 | right | 87.05 |
| RFIN_N | met5 | right | 92.4 |
| IND2 | met5 | top | 269.05 |
| RFOUT_N | met5 | top and left | 227.9 (top), 78.9 (left) |
| IND3 | met5 | left | 37.75 |
| VSS | met1 | left | 105.75, the end of a 1.5 um rail |
| STATE | met4 | left | 117.5 |
| VDD | met4 | left | 119.0 |
| EN | met4 | left | 120.5 |
| VREF | met4 | left | 122.0 |

The RF and IND pins are 1.6 um squares at the ends of 1.6 um metal 5 leads, and the
controls and supplies are 0.6 um squares on metal 4 tracks. Positions are the pin
centres, from the lower left corner. Inside the macro, STATE and EN run to the driver,
VREF to the regulator, and VDD to both, while ENB, S1 and S2 leave the driver for the
regulator and the core. S1 and S2 run side by side on metal 3 with equal length into
the core's tracks.

Connect the four inductors between the macro's pins as follows:

| Inductor | From | To |
|---|---|---|
| L1 (series arm from RFIN_P) | IND1, bottom | RFOUT_P, bottom pin |
| L4 (cross arm from RFIN_N) | IND4, right | RFOUT_P, right pin |
| L2 (series arm from RFIN_N) | IND2, top | RFOUT_N, top pin |
| L3 (cross arm from RFIN_P) | IND3, left | RFOUT_N, left pin |

Instantiate the macro as circuits/bit180.spice does. The RF leads inside the macro
are placed symmetrically about the core's diagonal through RFOUT_P and RFOUT_N (the
macro's diagonal from its upper left to its lower right corner), which maps each series arm onto a cross arm (IND1 onto IND4, IND2 onto IND3) and RFIN_P
onto RFIN_N. The reference and inverted states therefore see mirror images of the
same wiring, and the phase difference holds at 180.00 degrees. The leads of IND2 and
IND3 cross the macro and are about 182 um longer than those of IND1 and IND4, so the
P and N halves of the bit differ, which the differential ports tolerate. Keep your
four inductors and their outside leads identical, and keep each mirror pair alike
(L1 with L4, L2 with L3) at the least.

The macro's own configuration, `signoff run signoff/bit180_macro.toml`, passes DRC in
the kit's KLayout deck and in Magic's full rules, matches the macro's schematic in
LVS, checks the LEF view and extracts the macro. Its project row holds the phase
difference of the extracted macro with its inductors at tt, ss_hot and ff_cold, at
180.00 degrees in the run named under Results. The macro's extraction replaces the
estimates of the wiring between the blocks that the top level carried before it was
drawn. The table gives the capacitance that the macro adds to each net, the total on
the net in its flat extraction less the total on the blocks' own extractions of the
same ports (netlists of the bit180 run named under Results).

| Net | Added by the macro | Estimate it replaces |
|---|---|---|
| S1, S2 | 1.9 fF each | 20 fF each |
| VREG | 10.3 fF | 10 fF |
| ENB | 12.3 fF | 10 fF |
| FB, where TAP joins it | 3.1 fF | |
| EN, STATE | 27.3 fF, 24.1 fF | |
| VDD, VREF | 30.4 fF, 13.0 fF | |
| VSS | 118 fF | |
| RFIN_P, RFIN_N | 2.2 fF each | |
| RFOUT_P, RFOUT_N | 7.2 fF, 39.2 fF | |
| IND1, IND4 | 0.8 fF each | |
| IND2, IND3 | 16.6 fF each | |

S1 and S2 carry a tenth of their estimates, and the state change at ss_cold takes
8.1 ns on the macro against 8.4 ns on the blocks with the estimates (clean-clone run at
commit e7aaac3). The long leads of IND2 and IND3 load the node whose junction binds
the power handling (IND3), which falls at ff_cold from 4.96 dBm in that run to
4.84 dBm on the macro.

## Design

| Block | File | Contents |
|---|---|---|
| lattice_core | circuits/lattice_core.spice, drawn by layout/lattice_core.py | 4 arms, each two 91 um switches (14 fingers of 6.5 um), a 14.88 x 17 um MIM (0.52 pF at tt), 30 kohm gate resistors, a 75 kohm channel bias resistor and two 150 kohm port bias paths |
| inductor_q10 | circuits/inductor_q10.spice | lumped 5.1 nH inductor, Q = 10 within 1 % from 0.25 to 8 GHz (tests/test_inductor.py), a causal R-L network |
| gate_driver | circuits/gate_driver.spice, drawn by layout/gate_driver.py | two NOR gates on VREG (S1 = NOR(STATE, ENB), S2 = NOR(S1, ENB)) and the EN inverter on VDD that makes ENB |
| regulator | circuits/regulator.spice, drawn by layout/regulator.py | 5T OTA with an 8 uA tail and a cascoded input pair, two 1.3 uA keep-alive sources into the mirror, low-threshold PMOS pass device (60/1.5 um), 7-unit divider (VREG = 7/6 of VREF), 48 MIM units of 1.2 pF (34.8 pF of output capacitor, 12 pF of compensation from VREG into the cascode source and 10.8 pF from the pass gate to VDD), and six sleep switches |
| bit180_macro | circuits/bit180_macro.spice, drawn by layout/bit180_macro.py | the regulator, the gate driver and the switch core, with the regulator's TAP joined to FB |
| bit180 | circuits/bit180.spice | top level with the macro, the four inductors and their lead estimates |

Each arm's inductor and MIM keep sqrt(L/C) near 100 ohm, so the ports stay at 100 ohm,
but their reactances cross near 3 GHz rather than at the 1.4 GHz of the textbook
lattice. The off switch across each arm, the junctions and the wiring load the
selected element and pull the L arm towards its self-resonance. With 11.3 nH and a
1.70 pF MIM (crossover 1.13 GHz) that resonance lay near 5.5 GHz, and the worst match
was -11.9 dB at ss_hot on the extracted core, 1.9 dB inside its limit. 5.1 nH and
0.52 pF move the resonance up and away from the band, and the smaller MIM puts less
bottom-plate capacitance on RFOUT. Sweeps of the inductance, the MIM and the switch
width on the extracted core at the four corners put the balance at 91 um. A wider
switch lowers the loss but costs match, and 91 um leaves both margins of the RF goals
(2.08 dB of loss and -14.63 dB of match at worst on the extracted macro, both at
ss_hot). The inductors and their leads lie outside the macro, so their estimates (30 fF
at each end of every inductor) stay in the top level.

The mirror load and the pass device of the regulator are pfet_01v8_lvt, because
pfet_01v8 needs more than 1.2 V of gate drive for a few microamperes at ss_cold. The
regulator's loop crosses over near 110 to 270 kHz. Near that frequency a Miller
capacitor onto the pass gate drove the gate against the supply, and ripple reached
the switch gates almost unchanged (doc/failures.md). The input pair now has
low-threshold cascodes with their gates on VREF, and the 12 pF compensation
capacitor feeds the source of the output-side cascode, a node that VREF holds. The
pass gate then sees only the mirror, the cascode and the 10.8 pF to VDD, and follows
the supply. The 10.8 pF also keeps VREG from following the supply ramp past its
target. The 34.8 pF output capacitor carries the 0.83 to 0.87 pC that each STATE edge draws
(a scratch copy of the top level with a 0 V source in the drivers' VREG lead, `signoff
sim` with the blocks extracted at tt, ss_cold and ff_cold, not kept).
The rejection from VDD to the gate of an on switch is 39.9 to 44.1 dB at its least
from 10 kHz to 300 MHz with no load, near 180 to 410 kHz, and 59.0 to 60.5 dB at
20 MHz (rejection bench of `signoff run signoff/bit180.toml` on the extracted macro,
and its model bench on the blocks' extractions).

While the loop slews at start-up, the compensation capacitor takes the whole tail
current. Two 1.3 uA sources from VDD, one into the pass gate and a matched one into the
mirror's diode, keep the output cascode conducting then. Without them the cascode cut
off, and VREG stalled and fell 27 to 38 mV before it settled (doc/failures.md). VREG
now rises to its target without a fall at every corner and at the crossings. The
sources add 3.6 uA at tt, most of it in their bias branch.

While EN is low, ENB holds S1 and S2 low through the NOR gates' pull-downs. ENB comes
from an inverter on VDD, so the lines stay low after VREG has collapsed. With every
switch off, the series and cross arms are again the same structure, the bridge is
balanced, and S21 cancels at every frequency. The isolation then rests on how alike
the arms are. The regulator's sleep switches cut its bias at the top of the bias
resistor, hold the pass gate at VDD, ground the cascode gates and hold X at VSS, and
VREG falls through the divider in about 13 us. Grounding the cascode gates keeps MC2
off, because with its gate on VREF and X held low it pulled the pass gate down and left
VREG at VDD, and holding X keeps the 12 pF from pulling VREG below ground at the next
wake (doc/failures.md). On EN rising the regulator starts as it does on a supply ramp.
The driver's PMOS devices see EN and STATE at VDD, above VREG, so they are fully off
with their input high.

## Layout of the core

![Layout of lattice_core](doc/lattice_core.png)

The switch core is drawn by layout/lattice_core.py, a klayout.db script that places
rectangles on the kit's layers. `make layout` writes build/gds/lattice_core.gds. One
arm is drawn once and placed four times: as drawn, mirrored about the RFIN_P to
RFIN_N diagonal, and both of these turned by 180 degrees. Magic extracts no
inductance, so this is what keeps the RF wiring of the four arms equal. Each arm
carries the bias of the two ports it touches, two 150 kohm paths of two 79.8 um units
each, so each port sees 75 kohm through its two arms and all four arms are one cell
with one surrounding. Each switch has a substrate tap on both sides. The resistors run
along the core's edges and set its side of 116.8 um. Each arm keeps a 29 um square of
room for its MIM, and the 14.88 x 17 um MIM sits in the corner of that room nearest
RFOUT, so the RFOUT corners stay on the core's anti-diagonal. The MIM must stay at
least 17 um long, so that the metal 4 line from the C switch meets its top plate more
than 1 um from the plate's edge (Magic's rule met4.5a).

RFIN_P and RFIN_N lie at opposite corners and RFOUT_P and RFOUT_N at the other two,
so no RF wire crosses inside the core. The RF ports are labelled on metal 5, the top
metal, at these corners, and each IND pin leaves the core's edge on metal 4 at the
same place in its arm's frame. The macro takes all of them to its own edge on metal 5. S1 and S2 run as two metal 2 tracks inside a p-tap ring on VSS.
Every arm's L switch takes the outer track and its C switch the inner one, so the
tracks change places at each corner over a metal 3 bridge (S2 at the RFIN corners,
S1 at the RFOUT corners). The switch drains and sources are collected by metal 1
lines across the fingers, because metal laid along every finger added 12.3 fF from
drain to source and cost 0.56 dB of match at ss_hot (extracted core, in the core
bench run named in doc/failures.md).

The extraction that `signoff extract signoff/lattice_core.toml` writes gives these
capacitances, equal in every arm. tests/test_arm_capacitance.py compares every net of
the series arms with the same net of the cross arms and fails above 1 %. The largest
difference is 0.55 % (gate of the L switch to VSS, 1.550 against 1.558 fF).

| Net | Extracted capacitance |
|---|---|
| RFIN_P, RFIN_N | 8.0 fF to VSS, 9.0 fF to each of its arms' MIM top plates, 8.8 fF to each of its arms' IND pins |
| RFOUT_P, RFOUT_N | 22.1 fF to VSS, most of it the two MIM bottom plates |
| S1, S2 | 34.1 fF each to VSS, 34.3 fF between them |
| IND1 to IND4 | 2.1 fF to VSS |
| MIM top plate node of each arm | 9.2 fF to VSS |

The capacitance from RFIN to the top plate node and to the IND pin sits across the
switches, beside their own off capacitance, and comes from the drain and source
strips and collectors of the 91 um switches. Magic also extracts the metal 4 over
metal 3 overlap of each MIM (15.5 fF) beside the cap_mim_m3_1 device, which adds about
3 % to each arm's capacitance. The four of them make up 62 fF of the 394 fF of
extracted wiring capacitance. In silicon the MIM's capm screens that overlap, so
sign-off keeps Magic's netlist and doc/records/silicon.csv (`make record-silicon`)
gives the silicon estimate beside it. That record runs the sparam, rejection and
startup decks on the extracted macro and the loopgain deck on the extracted blocks, as
sign-off does, at the four corners, once as Magic extracts them and once with the
overlaps of the core's four MIMs and the regulator's 48 units removed. Each overlap is
estimated from its MIM's top plate, its area times Magic's metal 4 over metal 3 area
capacitance plus a fringe per um of its edge that is fitted on the core's MIMs.
Without the overlaps the loss moves by +0.001 to +0.011 dB, the match by -0.18 to
+0.39 dB (-14.28 dB at ff_cold is then the worst, against -14.63 dB at ss_hot), and
the start-up is 0.11 to 0.20 us shorter. The phase difference stays at 180.00
degrees, and the phase margin and rejection move by less than 0.1 degree and 0.12 dB.

## Layout of the gate driver

The gate driver is drawn by layout/gate_driver.py, and `make layout` writes
build/gds/gate_driver.gds and its LEF view, build/lef/gate_driver.lef. The LEF views
are generated and never committed. The block is 7.65 x 10.15 um. The EN inverter sits at the left
in its own well on VDD, and the two NOR gates share a well on VREG, 1.3 um away. Each
gate is a column with its NMOS row below and its PMOS row above, and the poly of each
input runs straight from one row to the other. The gate contacts share the gap
between the rows, one beside each gate, so the lower contacts take STATE and S1 and
the upper ones ENB. ENB runs along the gap on met2 to both NOR gates, and S1 runs on
met2 to the second gate. The n-taps of the two wells are the VDD and VREG rails on
met1 along the top, inside a p-tap ring on VSS.

The ports are labelled on met1 at the input contacts (STATE, EN), on the outputs in
the gap (S1, S2) and on the rails, and ENB on its met2 track. The macro places the
driver between the core and the regulator (see Macro). Its own configuration,
signoff/gate_driver.toml, holds DRC, LVS, the LEF view and the bench drive, where the
driver runs from a VREG source at its target and loads each line with four switch
gates behind 30 kohm, as the core does. The row driver_edge holds the time from a
STATE or EN edge until such a gate is within 10 % of its final level to 20 ns, and
`signoff run signoff/gate_driver.toml` in the clean-clone run gives 6.9 ns (ff_cold)
to 14.6 ns (ss_cold) on the extracted driver, with zero DRC errors in both decks, an
LVS match and 12.9 fF of extracted wiring capacitance.

## Layout of the regulator

The regulator is drawn by layout/regulator.py in the same way, and `make layout`
writes build/gds/regulator.gds and its LEF view, build/lef/regulator.lef. Its own configuration, signoff/regulator.toml, holds DRC, LVS, the
LEF view and the loop of the regulator alone. The benches of the whole bit simulate
it inside the macro's extraction, and loopgain simulates its own extraction.

The block is 212.7 x 182.8 um, and most of it is the MIM array. It holds 48 equal
units of 24.3 x 24.3 um (1.2 pF), eight columns by six rows, and the schematic has one
instance for each unit. CC takes ten units in the two lower rows on the left, CF nine
units in the three lower rows on the right, and CO the 29 above them. Neighbouring
units of one capacitor share their bottom plates in met3 across the 2 um gaps and
their top plates through met4 straps. CO's top plate joins CC's bottom plate, both
VREG, through via3 in the gap between them, and CO's bottom plate is tied to the VSS
tap ring along the top edge. X is on CC's top plate and NG on CF's, so each sensitive
node is shielded from the substrate by a bottom plate on VREG or VDD.

The circuit lies in a strip along the bottom edge, under CC and the first column of
CF. The resistors run along x on the left: the seven 39.2 um divider units side by
side with a dummy tied to VSS below and above, and over them the 300 kohm bias
resistor as four 75 um units in series. Each unit carries its own head resistance,
so the bias resistor simulates about 1 % higher than one 300 um unit, while LVS
compares their summed length. To the right are a row of NMOS and a row of PMOS in one
n-well on VDD, wired on met1 to met2 tracks between the rows. X, NG, VREG and VDD come
down from the array on met3.

| Devices | Row | Drawn as |
|---|---|---|
| M1, M2 (input pair) | NMOS | ABBA, two fingers of 0.5/4 um each, a dummy tied to Y at each end |
| M5A, M6, M5B, MNB (tail, bias diode, keep-alive bias) | NMOS | four 2/2 um devices side by side in the same orientation, M6 between M5A and M5B |
| MC1, MC2 (cascodes) | NMOS | ABBA, two fingers of 2/0.5 um each, a dummy tied to ND at each end |
| M3, M4 (mirror) | PMOS | ABBA, two fingers of 8/2 um each, a dummy tied to ND at each end |
| MPB, MU1, MU2 (keep-alive sources) | PMOS | MPB as four fingers of 8/4 um, MU1 and MU2 sharing their source |
| MP (pass device) | PMOS | eight fingers of 7.5/1.5 um |

`signoff run signoff/regulator.toml --only drawn` gives zero DRC errors in the kit's
KLayout deck and in Magic's full rules, matches the schematic in LVS and passes the
LEF check. Magic extracts 2.50 pF of wiring capacitance, most of it the metal 4 over
metal 3 inside each MIM that it adds beside the device, as in the core.

| Net | Extracted capacitance |
|---|---|
| VREG | 1.40 pF to VSS (CO), 431 fF to X (CC), 6.7 fF to VDD |
| NG | 394 fF to VDD (CF), 11.1 fF to VSS, 7.8 fF to VREG |
| X | 9.2 fF to VSS besides CC |
| FB | 3.6 fF to VSS, 1.1 fF to VREF |

The row regulator_alone_phase_margin is held by the bench regloop, the regulator
alone with its loop broken between TAP and FB. It is loaded as bit180 loads it, by
kit devices in the place of the drivers' NOR gates and the eight switch gates behind
their 30 kohm resistors, with EN high through 2 kohm and ENB from an inverter on VDD.
The regloop bench of `signoff run signoff/regulator.toml` (extracted regulator) gives:

| Corner | Phase margin, 0 / 50 uA |
|---|---|
| tt | 64.4 / 88.1 deg |
| ss_cold | 67.7 / 88.9 deg |
| ss_hot | 67.7 / 89.2 deg |
| ff_cold | 61.6 / 86.1 deg |

The regloop bench prints no output error. The output error of the regulator in the
bit is the loopgain row of the Results table.

The Results table gives every bit180 row with the extracted regulator beside the
schematic one. The drawn regulator adds 1.4 pF of metal to VREG and 0.43 pF beside CC,
which slows the start-up and the wake by about 9 % (7.00 against 7.64 us at ss_hot),
and 6.7 fF of wiring from VDD to VREG, which costs about 2 dB of rejection at 20 MHz
(61.6 dB in the schematic record against 59.5 dB on the extracted macro, in the
transient at tt). An earlier scratch copy of the gate_ripple deck, with the schematic
regulator and that capacitance added, gave 59.3 dB at tt (not recorded).

Design failures met on the way are in doc/failures.md, and the review of the plan is
in doc/design_review.rst.

## Model

bit180model is a Python model of the lattice (numpy, scipy and scikit-rf) that reads
like its equations. In each arm the switch that the state selects is a resistance
Ron and the other is a capacitance Coff. Node (a) carries C_a to ground and the
inductor to RFOUT, and node (b) carries C_b to ground and the MIM to RFOUT. The
inductor is the inductor_q10 ladder itself, evaluated at each frequency, so its
inductance falls from 5.43 nH at 0.5 GHz to 4.77 nH at 4 GHz. The 30 fF lead
estimates and the port shunts C_p_in and C_p_out are part of the network. The
elements are stamped into a twelve-node admittance matrix (four ports, four (a) and
four (b) nodes), the inner nodes are eliminated, and the differential S-parameters
follow from the port nodes as the bench baluns see them. Supply ripple reaches the
on-gates through the transfer H(f) from VDD, moves Ron by dRon/dVg, and so moves
S21. Half of that change goes into each sideband.

The model bench, `python3 -m bit180model bench` (bench model in
signoff/bit180.toml), fits the model at each corner to block simulations that it
runs through signoff's own header and cells:

- the extracted core with its inductors, lead estimates and drivers, as a four-port
  from 0.5 to 4 GHz in both states, and again in the reference state with the
  on-gates moved by 5 mV each way for dRon/dVg;
- the whole bit in AC from VDD, for H(f) from 1 MHz to 1 GHz at the gate of an on
  switch inside the core and for VREG, which then drives the core's gates.

It then simulates the whole bit in AC at 2.4 and 4 GHz in both states and in the
ripple transient of the reference state, and prints how far the model is from those
runs. The whole bit in these runs is the macro's schematic around the
blocks' own extractions, without the wiring between the blocks, because the fit needs
the core as a block of its own. The fitted elements below come from the model bench of `signoff run
signoff/bit180.toml` at the four corners. C_MIM includes the 15.5 fF of metal 4 over
metal 3 that Magic adds beside each MIM.

| Element | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Ron (ohm) | 10.77 | 9.65 | 14.55 | 6.27 |
| dRon/dVg (ohm/V) | -10.6 | -10.1 | -15.7 | -5.9 |
| Coff (fF) | 16.2 | 15.5 | 16.1 | 16.8 |
| C_MIM (pF) | 0.531 | 0.597 | 0.597 | 0.468 |
| C_a, C_b (fF) | 59.9, 88.1 | 62.7, 89.9 | 66.7, 87.8 | 48.2, 88.4 |
| C_p_in, C_p_out (fF) | 212.1, 0.0 | 238.3, 6.2 | 248.3, 10.0 | 176.4, 0.0 |
| VREG (V) | 1.4012 | 1.4356 | 1.3661 | 1.4361 |
| Worst error of a fitted S entry | 0.0039 | 0.0031 | 0.0048 | 0.0038 |

C_p_out fits to its bound of zero at tt and ff_cold. The model holds the estimated
capacitance of the inductor ends at RFOUT (60 fF on each port) fixed, and the fit moves
the port's remaining capacitance into C_b, which sits on the other plate of the same
MIM. The fitted
S-parameters stay within the errors above.

The model stays close to the transistors on every figure that symmetry does not fix
(see the results table), so the records that need more runs than CI can afford are
taken from it.

## Records

Records that need more runs than CI can afford are kept in doc/records/, each a CSV
(with a small PNG for most) that names the command that made it. `make records` makes
the model records and the P1dB again. Each figure of the model records comes from
the model that the target's own runs fit at each corner, except the transistor spur
at 20 MHz, which comes from the transistors on the blocks' extractions in the same runs.
The P1dB, the schematic record and the silicon estimate come from the transistors.

| Record | Target | Main result |
|---|---|---|
| Spur against ripple frequency, 10 kHz to 300 MHz, at every corner | record-spur | -108.0 to -115.6 dBc at 20 MHz, within 0.4 dB of the transistors' ripple transient at each corner. The spur is highest between 178 and 398 kHz, at -88.8 dBc (ss_hot) to -100.5 dBc (ff_cold). |
| Mismatch population, 10,000 model samples at tt | record-population | Phase difference 178.34 to 181.39 deg and imbalance at most 0.032 dB, so every sample meets both limits. The spread is mostly the 1 % inductor tolerance. |
| Loss and match against inductor Q, 6 to 15, at every corner | record-q | Both rows hold over the whole range. At Q = 6 the loss is 2.41 dB at ss_hot and the match -13.86 dB at ff_cold, the worst of the record. With the L arm's resonance now far above the band, a lower Q costs match as well as loss, and Q = 15 gives 1.84 dB and -15.00 dB at worst. |
| Input P1dB at every corner (transistors, extracted macro) | record-p1db | 12.78 dBm (ff_cold) to 14.38 dBm (ss_cold) |
| Every bench but the model on the schematics at every corner | record-schematic | the Schematic column of the Results table and of the datasheet |
| Silicon estimate, the MIM overlaps that Magic adds removed | record-silicon | see Layout of the core |

The population draws every arm element on its own. Each element's spread is fitted so
that the model's standard deviation of the phase difference and of the imbalance at
each frequency best matches that of the 30 transistor mismatch samples of the core.
The fitted model gives 0.0027 to 0.0222 degrees from 0.5 to 4 GHz against the
samples' 0.0027 to 0.0244 degrees (the record's check section), and the fit puts the
whole spread of the arms into C_a (0.41 %) and C_b (2.5 %). A per-arm fit of each sample was
tried first, but its residual is as large as the mismatch itself, so it gave less than
half of the samples' spread.

The spur against ripple frequency shows where the regulator rejects least. Near the
loop's crossover, 178 to 398 kHz, the spur for 100 mVpp peaks at -88.8 dBc (ss_hot),
34 dB inside the -55 dBc that the specification sets at 20 MHz. Below the crossover
the loop corrects the ripple, and above it the output capacitor filters it while the
pass gate follows VDD.

## Using it

You need ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the
project's sign-off command. signoff runs the benches at every corner, with mismatch
where the specification asks for it, and holds each figure to the specification's
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

Run every bench at the typical corner in one `signoff sim` and print its results
table. The target first prints the benches it starts and how long they take, about
3 minutes with `JOBS=3` on an 8-core machine, most of it the p1db sweep (`make
typical JOBS=3` took 3 min 5 s here with the environment and layout built):

```
make typical
```

Run the tests (the measurement package, the model, the records, the datasheet and the
core's arm capacitances with pytest, then `signoff run` on every configuration in
signoff/):

```
make test
```

CI runs `.ci/run`, which installs what it needs, draws the blocks and the macro and
calls `make test`. On a clean clone with an empty HOME it took 6 min 53 s on this 8-core
machine, in the run whose figures the Results table gives (commit 65026b3).

Each command sets up its own Python environment in build/venv from
requirements.txt, and `make test` draws the blocks and the macro first. The layout scripts run under
the EDA Python that carries klayout.db (`$PYTHON_EXE`, or /opt/eda/bin/python3), and
signoff needs Magic, Netgen and KLayout for DRC, LVS and extraction.
`make sim-BENCH CORNER=ss_hot` runs one bench at one corner while you design, and
`make plots` redraws the plots after `make test`. `make layout-plot` redraws the
layout pictures of the core and the macro. `make crossings` runs each block's shortest bench at the corner
crossings and writes doc/crossings.md (about seven minutes, outside CI).

More targets run outside CI:

| Target | Writes | Time |
|---|---|---|
| `make records` | the long records in doc/records/, each a CSV and a PNG (see Records) | about 8 minutes |
| `make record-schematic` | doc/records/schematic.csv, every bench but the model on the schematics at the four corners | about 4 minutes (three runs at a time) |
| `make record-silicon` | doc/records/silicon.csv and .png, the silicon estimate | under a minute |
| `make touchstone` | build/touchstone/bit180_CORNER_stateK.s2p, the differential two-port of each state at each corner, 100 ohm, for your array simulations | seconds |
| `make datasheet` | doc/datasheet.md from the last `make test` and the records | seconds |

The Touchstone files are never committed. They come from the sparam bench on the
extracted macro, so rerun the target after any change to the design.

Benches are plain ngspice decks in benches/. Each drives the RF ports through ideal
bench baluns (50 ohm a leg) and STATE and EN through 2 kohm with 100 ps edges, and
simulates both states on one instance. Where VDD carries ripple or a ramp, EN is tied
to it through 2 kohm, as the output of logic on the same supply would be. The decks write their waveforms with `wrdata`, and the
measurement package `bit180meas` (numpy and scikit-rf) turns them into figures as
each bench's post script. Phase differences are reduced modulo 360 into [0, 360)
before any minimum or maximum, because the nominal 180 degrees sits on the wrap point
of the angle. The carrier transients run at 5 or 10 ps steps against the carrier's
417 ps period. The ripple bench settles for 200 ns and runs at 10 ps, and the
comparison behind that choice is in doc/ripple_bench.md.

## Open items

signoff/pending lists every row that is not met and every part of the specification
that is not built yet, and `make test` prints it at the end. Every row of every
configuration is met, and so are the two RF goals of signoff/bit180.toml. Every block
is drawn with its own configuration, the three are drawn together as bit180_macro, and
the list holds no row.

The bit's large-signal behaviour is stated only at 2.4 GHz with RFIN driven (the
power handling and the P1dB). Its power handling over the band and with RFOUT driven,
its gain and phase against input power and its intermodulation are the next step.

Five planted faults are built, each a patch in tests/cases/faults/ that signoff
applies to a copy of the project:

| Fault | Patch | Must fail |
|---|---|---|
| The regulator's input pair gates swapped, which latches VREG | input_pair_swap.patch | startup_time in signoff/bit180.toml |
| The regulator's compensation capacitor on the pass gate instead of the cascode source | cc_on_gate.patch | supply_rejection in signoff/bit180.toml |
| The regulator's output capacitor with its bottom plates on VDD | cout_plate.patch | model_rejection in signoff/bit180.toml |
| The gate driver's S2 a plain inverter of S1, left off the enable | s2_off_enable.patch | disable_time in signoff/bit180.toml |
| One arm's MIM drawn 2 um narrow | mim_short.patch | LVS in signoff/lattice_core.toml |

The three regulator faults change the schematic and layout/regulator.py alike, so
that the patched layout still matches its schematic in LVS, and the faults check runs
`make layout` after each patch, which draws the macro again from the patched block.
In the faults check of `signoff run signoff/bit180.toml`, on the extracted macro
(the model bench on the blocks' extractions), the swapped pair leaves VREG off
its target for the whole 20 us start-up run at every corner, and the capacitor on the
pass gate takes the least rejection to -0.3 to -1.1 dB. The output capacitor on VDD
takes the transistors' rejection from VDD to the on-gates at 20 MHz from 59.8 dB (tt)
down to 1.8 to 2.5 dB at every corner. The narrow MIM is 13 % small, against the 1 %
that LVS allows.

S2 left off the enable keeps the inverted state after EN falls from STATE high, so
the carrier is still on at the end of the disable run, 80 ns after the edge, at every
corner. It is entered from STATE high because with EN low VREG is at 0 V, so no driver
output can rise in the isolation bench and a fault aimed there would escape. Its patch
changes the driver's schematic and layout/gate_driver.py alike.
