# Design failures

Each entry is a failure met while designing bit180, with its cause and its fix. Every
figure names the run that gave it, and you can repeat a named `signoff sim` run from
the project's root after `make setup`. Figures before the core was drawn are on the
schematic, and later ones say whether they come from the extracted core or the model.
A figure marked as from an earlier, unnamed run was not recorded and is kept for its
history.

## Switch on-resistance read low in plain decks

Scratch decks outside signoff gave a 70 um switch an on-resistance of 9.2 ohm at
ff_cold instead of 11.9 ohm (earlier, unnamed run). In ngspice's default
compatibility mode, a subcircuit parameter named `l` (the inductor model's) changed
how the nfet_01v8 model was evaluated. signoff runs ngspice with `ngbehavior=hsa`,
which gives the right value. The deck written by
`signoff sim signoff/bit180.toml sparam --corner ff_cold --samples 0`, rerun in plain
ngspice without that setting, gives 1.32 dB of insertion loss instead of 1.54 dB.

Plain decks now set `ngbehavior=hsa` in their `.spiceinit`. Note that the command
line that signoff records in a run folder (`run.log.cmd`) does not carry this
setting, so you must put the `.spiceinit` beside a copied deck before you rerun it.
With it, the tt sparam deck reproduces signoff's output files exactly.

## Phase difference moved by the operating point at zero drain-source voltage

No DC current flows through the lattice, so every switch sits at zero drain-source
voltage. The operating point leaves residues from exactly 0 V up to about 1e-16 V on
the switches, and these residues need not be the same in the two states. BSIM4
evaluates a drain-source voltage of exactly zero as a special case, so an on switch
with a residue of 2e-16 V has a slightly different small-signal model from one at
0 V. The two states are then no longer the same four arms with their roles
exchanged, and the phase difference leaves 180 degrees. This is a simulation
artefact, not a property of the circuit.

At tt it shows in the run below. In that deck's operating point, the C-path switches
of the cross arms (on in state 0) sit at 2.2e-16 V, while every on switch sits at
exactly 0 V in state 1. The L arm's self-resonance lies near 5.5 GHz at tt, where
the arms are most sensitive to a small change, so the error peaks there. |S21| at the
dip is about -5.7 dB in both states, which is the loss peak of the resonance, so the
dip is not a null of one state.

    signoff sim signoff/bit180.toml sparam --corner tt --samples 0

| Figure at tt | Result |
|---|---|
| Phase difference, 0.5 to 4 GHz, S21 | 180.003 to 180.178 deg |
| Phase difference, 0.5 to 4 GHz, S12 | 179.995 to 180.281 deg |
| Amplitude imbalance, 0.5 to 4 GHz, worse of S21 and S12 | 0.044 dB |
| Phase difference at 5.5 GHz, S21 and S12 | 176.05 and 175.00 deg |
| \|S21\| at 5.5 GHz, state 0 and state 1 | -5.67 and -5.70 dB |
| Insertion loss peak, worse state | 5.74 dB at 5.45 GHz |

The following runs locate the cause. The last two are copies of a run folder's deck
with one change, run in plain ngspice with `ngbehavior=hsa`.

| Run | Phase difference, 0.1 to 6 GHz | Imbalance, 0.5 to 4 GHz |
|---|---|---|
| `signoff sim signoff/bit180.toml sparam --corner tt --samples 0` | 175.00 to 180.58 deg | 0.044 dB |
| `signoff sim signoff/bit180.toml sparam --samples 0`, each of `--corner ss_cold`, `ss_hot` and `ff_cold` | 180.000 deg | 0.000 dB |
| `signoff sim signoff/lattice_core.toml core --corner tt --samples 0 --schematic` (ideal gate sources) | 180.000 deg | 0.000 dB |
| the tt sparam deck with DC on both port 1 sources (V1P, V1N) of 1 pV, 1 uV or -1 uV, or with 1 uV on both port 2 sources | 180.000 deg | 0.000 dB |
| the tt core deck with 1 pV of DC on both port 1 sources in state 1 only | 174.94 to 180.60 deg | 0.033 dB |

The other corners have their resonance close by (5.20 to 5.75 GHz), but their on
switches all sit at exactly 0 V in both states, so nothing moves. A DC offset far too
small to matter in the circuit gives every switch a definite drain-source voltage in
both states and removes the whole effect. Giving that offset to one state of the
core alone reproduces the tt dip. The gate driver is not the cause, because with
1 pV on port 1 the driver's slightly different off levels (175 nV on S2 in state 0,
1.6 nV on S1 in state 1) remain and the phase difference is 180.000 degrees. Nor is a
source and drain swap on the off switches, because at ff_cold the off switches'
drain-source voltage changes sign between the states and the phase difference is
180.000 degrees.

The device models make the core slightly non-reciprocal (S21 and S12 differ by up to
0.45 degrees and 0.016 dB in band at tt, in the run with 1 pV on port 1). That
difference is the same in both states and moves neither the phase difference nor the
imbalance, so the difference between the S21 and S12 figures above comes from the
operating point too. The sparam measurement takes the worst of S21 and S12 either
way.

Nothing is fixed. The dip lies outside the 0.5 to 4 GHz band, and inside the band
the artefact moves the phase difference by at most 0.28 degrees. The benches keep
zero DC on the ports, so the printed figures include the artefact. An earlier,
unnamed ss_hot run showed up to 180.56 degrees at 4 GHz and was put down to the same
zero drain-source voltage. That figure can no longer be checked, because
`signoff sim signoff/bit180.toml sparam --corner ss_hot --samples 0` now gives
180.000 degrees.

On the extracted core the artefact moved to ss_hot, where it now sets the worst
phase difference and imbalance of the whole sign-off. The sparam decks of the tt and
ss_hot runs of `signoff run signoff/bit180.toml` were copied with 1 pV of DC on both
port 1 sources (V1P, V1N) and run in plain ngspice with `ngbehavior=hsa`:

| Extracted core, 0.5 to 4 GHz | Phase difference | Imbalance |
|---|---|---|
| ss_hot, as signed off | 179.96 to 180.88 deg | 0.116 dB |
| ss_hot, 1 pV on port 1 | 179.88 to 180.17 deg | 0.007 dB |
| tt, as signed off | 179.88 to 180.00 deg | 0.018 dB |
| tt, 1 pV on port 1 | 180.00 to 180.02 deg | 0.001 dB |

So about 0.7 degrees and 0.11 dB of the ss_hot figures are the artefact. They still
stand as the signed-off figures, because the benches keep zero DC on the ports. The
same artefact makes the phase difference fall to 168.4 degrees near 5.15 GHz at
ss_hot (worst of S21 and S12), out of band, where the L arm resonates at that corner.
With 1 pV on port 1 the ss_hot deck gives 179.81 to 180.28 degrees from 0.1 to
6 GHz.

Over mismatch, `signoff sim signoff/bit180.toml sparam --corner tt -j 3` (30
samples) gives a phase difference of 179.74 to 180.30 degrees over S21 and S12, and
179.81 to 180.20 degrees from S21 alone. A spread of 179.4 to 180.6 degrees quoted
here before is not reproduced by that run and is withdrawn.

## Error amplifier dead at ss_cold

The first regulator used pfet_01v8 for the mirror load (W = 2 um, L = 1 um) and for
the pass device. At ss_cold the mirror needs more than 1.2 V of gate drive for 2 uA,
which a 1.62 V supply cannot give, so the amplifier stopped and VREG sat at 1.61 V,
12 % from its target (earlier, unnamed run). The mirror and the pass device are now
pfet_01v8_lvt.

## Start-up overshoot at ff_cold

The first regulator overshot by 112 mV at ff_cold against the 100 mV limit (earlier,
unnamed run). During the supply ramp the Miller capacitor tied the pass gate to
VREG, so VREG followed VDD past its target while the amplifier's tail slewed the
12 pF too slowly. The fix has three parts: 15 pF from the pass gate to VDD, a
strong-inversion input pair (W/L = 1/4) and an 8 uA tail. The run
`signoff sim signoff/bit180.toml startup --corner tt,ss_cold,ss_hot,ff_cold --samples 0`
now gives an overshoot of 3.5 to 10.6 mV, the largest at ss_hot.

## Pass device leakage at ff, 85 C and 1.62 V

A low-threshold pass device of W/L = 20/0.35 leaked more than the divider current at
ff, 85 C and 1.62 V (a crossing outside the four corners), and VREG rose 2.8 % above
its target (earlier, unnamed run). The pass device is now W/L = 40/1. The run
`signoff sim signoff/bit180.toml loopgain --corner ff_cold --at temp=85 --at vdd=1.62 --samples 0`
gives an output error of 0.79 % at no load and 0.02 % at 50 uA.

## Match lost to drain-source coupling in the drawn switch

The first drawing of the core gave a match of -11.64 dB at ss_hot on the extracted
core (`signoff sim signoff/lattice_core.toml core --corner ss_hot --samples 0`),
against -13.29 dB on the schematic with its wiring estimates. Drain and source met1
and li ran side by side along all 14 fingers and put 12.3 fF between drain and
source of each switch. Across the off M_C that capacitance shunts the inductor path
and lifts the L arm towards its resonance. The drains and sources are now collected
by three met1 lines each, running across the fingers, and the drain and node B
wiring is shorter. This gives 7.7 fF from drain to source and -12.20 dB in the same
run.

## Cut overlap at the corners of the tap ring

The first tap ring failed DRC in both decks (KLayout licon.1 and ct.1, Magic licon.1
and mcon.1), because the licon and mcon cuts of the horizontal and vertical sides
overlapped where the sides met. The vertical sides are now drawn between the
horizontal ones, so no two sides share a corner.

## Fringe capacitance at the MIM top plate

With the met4 top plate 0.195 um inside the capm edge, Magic gave node B 3.9 fF of
fringe capacitance to VSS from the plate's edge. The top plate now stays 2 um inside
capm, so the met3 bottom plate shields its fringe, which takes 0.85 fF off node B.

## Population spread from per-arm fits too small

The first mismatch population took each arm element's spread from fits of all four
arms to each of the 30 mismatch samples of the core (`python3 -m bit180model arms`
under `make record-population`). Those fits leave a worst error of about 0.006 on the
core's four-port S, which is as large as what mismatch does, so each sample's fit
followed its own residual rather than its mismatch. The 30 fits gave the phase
difference a sigma of 0.047 degrees without the inductor tolerance, against the
samples' own 0.103 degrees, and their per-sample phase correlated with the samples'
by only 0.33. A fit of each sample's difference from the nominal core left a
residual of 0.004 and gave still less of the spread.
The spreads are now fitted directly to the samples' variance of the phase difference
and of the imbalance at each frequency (doc/records/population.csv, section check).

## Regulator rejection least near 200 kHz

The spur record (`make record-spur` before the change below, model with the
transfer from the transistors' AC run, extracted core) showed supply ripple reaching
the on-gates almost unchanged near 200 kHz, 0.8 dB below the ripple at tt. With
100 mVpp the model's spur exceeded -55 dBc from about 45 to 500 kHz, up to -46.3 dBc
at 141 kHz at ss_hot. The specification sets its ripple at 20 MHz, where every row
held, but a bit beside logic and a switching supply meets ripple at every frequency.

The cause was the Miller capacitor from VREG onto the pass gate. Near the loop's
crossover the loop has no gain left, and the current through that capacitor drove
the pass gate against the supply instead of letting it follow VDD, so the pass
device saw the ripple between its source and gate. More capacitance from the gate to
VDD only moved the crossover down. Scratch copies of the regulator on the schematic
(not recorded) gave 1.0 dB of least rejection at ss_hot with 15 pF and 1.7 dB with
255 pF, at 130 and 52 kHz.

The input pair now has cascodes with their gates on VREF, and the compensation
capacitor goes into the source of the output-side cascode. That node is held by
VREF, so the compensation current no longer moves the pass gate, which then follows
VDD through the mirror and the gate-to-VDD capacitor. The planted fault cc_on_gate
puts the capacitor back on the pass gate (without the old nulling resistor). On a
copy of the project with that patch, `signoff sim signoff/bit180.toml rejection` at
the four corners (extracted core) gives -0.6 to -1.2 dB of least rejection. The
design as it stands gives 40.8 to 45.4 dB with no load on VREG in the rejection
bench of `signoff run signoff/bit180.toml` (extracted core).

## Output error at ff, 85 C and 1.98 V

The review of the new regulator ran the output error at ff and 85 C with the high
supply, which no row held, and found 1.37 % (vref 1.17 V) and 1.31 % (vref 1.23 V)
at zero load on the schematic, in its own decks. The as-built regulator gave 1.45 %
there too. With the fast low-threshold pass device at 85 C the pass gate sits only
0.31 V below VDD at the divider current, which put the 8/4 um mirror's output device
below its saturation voltage (0.31 V), so the amplifier's gain collapsed. The mirror
is now 16/2 um, and the row regulator_error_fast_hot runs at both supply ends.

## On-gate droop after a state edge

The first toggle bench runs, with the 25 pF output capacitor, left the newly turned-on
gate 1.45 % (tt) to 1.53 % (ff_cold) below 7/6 vref 50 ns after the first STATE edge,
from `signoff sim signoff/bit180.toml toggle` at each corner before the capacitor
grew. Each edge takes about 0.6 pC from the output capacitor faster than the loop
answers. A fourth 8.4 pF MIM brings it to 34 pF.

## Start-up stall at the end of the slew

The start-up bench of `signoff run signoff/bit180.toml` (extracted core) showed VREG
rising to 1.21 to 1.30 V, stalling and falling by 27 to 38 mV for about 0.5 us before
it settled, at every corner. The 2 % settling row allowed it. A copy of the tt startup
deck that saves the regulator's inner nodes shows the cause. While FB is far below
VREF, the whole tail current flows in M2 and the loop slews, so VREG rises at the rate
where the compensation capacitor carries all of M2's current into X. The output
cascode MC2 is then left with almost no current, and X rises from 0.58 V to 0.83 V
(tt) until MC2 cuts off. As VREG nears its target, M1 conducts and the mirror lifts
the pass gate while MC2 is still off, and the return of X draws its charge out of VREG
through the 12 pF.

Two PMOS sources of 1 uA from VDD now feed the pass gate and the mirror's diode. The
one on the pass gate keeps MC2 conducting through the slew, and the matched one keeps
the pair balanced. X now rises only to 0.61 to 0.64 V, and VREG reaches its target
without a fall. `signoff sim signoff/bit180.toml startup --corner
tt,ss_cold,ss_hot,ff_cold` (extracted core) gives the figures below, and the row
startup_monotonic now holds the fall to 10 mV. The bias branch of the new sources adds
3.6 uA at tt.

| Figure, four corners | Before | After |
|---|---|---|
| Fall below the running peak before the 2 % band | 27.3 to 37.8 mV | 0 mV |
| Start-up time to within 2 % | 3.55 to 6.88 us | 3.55 to 6.87 us |
| Overshoot | 1.5 to 4.5 mV | 1.1 to 4.0 mV |

Scratch copies of the regulator in that deck (not recorded) also tried a soft start of
300 kohm and 3.3 pF on the pair's VREF input, which removed the stall at tt, ss_hot
and ff_cold but not at ss_cold, where the pass gate must first slew 2.5 us before the
pass device conducts, and a doubled tail current, which only halved the fall. Sources
of W/L = 2/4 left the one on the pass gate with too little drain-source voltage at ff,
85 C and 1.98 V, and the output error there rose to 0.59 %, so they are 8/4.

## VREG at VDD in sleep

The first sleep switches held X at VSS while the cascode gates stayed on VREF, to keep
X from being pulled below ground as VREG falls. With X at 0 V, the output cascode MC2
had the whole of VREF as gate drive and pulled the pass gate down against its 2/0.15
pull-up, so the pass device stayed on. `signoff sim signoff/bit180.toml sleep --corner
tt,ss_cold,ss_hot,ff_cold` on that version (extracted core) gave VREG at VDD and 205 to
414 uA of supply current in sleep. The switch on X was removed, and the sleep current
fell to 0.001 to 0.002 uA in the same run.

## VREG below ground at the wake

Without a switch of its own, X was held only by MC2 in sleep. With the cascode gates
on VREF and no tail current, MC2's leakage from the pass gate lifted X to about 1.0 V.
At the wake the tail pulled X down to its operating point through the 12 pF from VREG
before the pass gate had slewed low enough to conduct, so VREG went down to -0.12 V
and the wake took 9.5 us at ss_hot. `signoff sim signoff/bit180.toml wake --corner
tt,ss_cold,ss_hot,ff_cold` (extracted core) gave a fall of 89 to 116 mV below the
starting 0 V and a wake time of 4.1 to 9.5 us on that version.

The cascode gates now go to VREF through a PMOS switch and are grounded in sleep, and
X is held at VSS, so MC2 is off and the 12 pF holds no charge at the wake. X then
rises from 0 V at the wake, as at a supply ramp, and that pulls the pass gate down
early. The same run gives a fall of 0.3 to 0.6 mV, a wake time of 2.8 to 6.1 us and an
overshoot of at most 4.0 mV. While EN falls, X stays within 0.6 mV of ground as VREG
falls through the divider (a copy of the tt, ss_hot and ff_cold wake decks with EN
falling at 1 us and run for 60 us).

## Contact spacing on the regulator's VDD rail

The first drawing of the regulator failed licon.2 in both decks, at ten places along
the n-tap rail of its PMOS well (`signoff run signoff/regulator.toml --only drawn`).
The drawing code placed the first contact of an array off the 5 nm grid and snapped
each contact on its own, so some pitches came out at 0.335 um. layout/drawing.py now
snaps the first contact and steps by the exact pitch. The core and the gate driver
give the same GDS as before, with an empty XOR on every layer.

## MIM spacing to the VREG link

The same run failed Magic's capm.11 at 15 places. Where CO's top plate meets CC's
bottom plate, the met3 tab under the via3 reached to 1.0 um from CO's capm. Magic
counts that VREG metal as unrelated to CO, whose bottom plate is on VSS, and asks for
1.34 um. The tab now stops 1.4 um from CO's capm.

## Output shorted to the series node in the first gate driver

The first drawing of the gate driver failed LVS (`signoff extract
signoff/gate_driver.toml gate_driver`) with S1 and S2 each tied to the middle node of
their NOR gate's series PMOS pair. The met1 that joins each output's PMOS and NMOS
drains ran up to the bottom of the PMOS row, where the middle strip of the pair
begins. The join now turns 0.2 um below the PMOS row. The same drawing failed DRC on
implant spacing between the two NOR gates and at the ring's corners, on li spacing
between the gate contacts and the NMOS strips, and on met1 area at the contact pads.
The implants of neighbouring rows are now merged, the contacts sit 0.35 um above the
NMOS row, and the pads are 0.29 um square.

## Start-up stall at the fast and hot crossing

The corner crossings of `make crossings`, with the drawn regulator, showed the
start-up stall again at ff, 85 C, 1.62 V and vref 1.23 V. VREG fell 21 mV before it
settled at start-up and 23 mV at the wake, against the 10 mV of the rows
startup_monotonic and wake_monotonic, and `signoff sim build/crossings/crossings.toml
startup wake --corner ff_hot_low_supply_high_vref --schematic` gave 15 and 31 mV with
the schematic regulator. X rose to 0.95 V against 0.66 V in operation, so the 1 uA
keep-alive current no longer held the output cascode on while the loop slewed with
that little headroom. The keep-alive sources now carry 1.3 uA, from a bias diode of
three 8/4 um fingers instead of four. The same runs on the drawn regulator give no
fall at that crossing and at most 0.6 mV at every locked corner, and the start-up at
ss_hot takes 7.6 us instead of 7.4 us. 1.5 uA also removed the fall on the schematic
but slowed the start-up more.

## Arms unequal after the port bias moved into the arm cell

With the port bias resistors in the arm cell, the first extraction still showed the
series and cross arms unequal in tests/test_arm_capacitance.py: node B to its
control line differed by 97 % and S1 against S2 to VSS by 32 %. The control lines ran
as two concentric rings, so a series arm's L switch reached the outer ring and a
cross arm's the inner one. Every arm's L switch now takes the outer track and its C
switch the inner one, and the tracks change places at each corner over a metal 3
bridge. The largest difference between the arms is then 0.55 %.

## Resistor implant notch in the arm cell

The first drawing with the port bias rows 1 um apart failed the kit's KLayout rule
rpm.2 (0.84 um spacing) once in each arm, at (65.6, 8.6) in arm 1. The gate resistor
row of the C switch ends 0.7 um before the L switch's row above it, while the RFOUT
bias row below runs on, so the merged resistor implant left a 0.73 um notch past the
middle row's end. The C switch's implant now runs out to the end of the L switch's
row, and DRC passes in both decks.

## Match after the port bias moved into the arm cell

Putting the port bias in every arm doubles the resistor ends on each port and adds a
short metal 4 run from each MIM bottom plate to its bias pair. RFOUT to VSS rose from
35.3 to 39.2 fF extracted, and the worst match moved from -12.07 to -11.90 dB at
ss_hot (`signoff sim signoff/bit180.toml sparam --corner ss_hot`, extracted core),
1.9 dB inside its limit. Each 150 kohm path is two 79.8 um units in series, so the
port carries one unit's end capacitance (about 5.8 fF in the kit's model) instead of
the 11 fF that one long resistor would put there. The same change took the isolation
at tt from 73.6 to 110.0 dB and its least value over 30 mismatch samples from 69.4 to
74.8 dB (isolation bench).

## Core broken by a smaller MIM

The first re-centred core (5.1 nH, 15.9 x 15.9 um MIM, 98 um switches) gave 120 to
136 dB of insertion loss at every corner (`signoff sim signoff/bit180.toml sparam`,
extracted core) and failed LVS: each port lacked a bias resistor end, and RFOUT
carried switch drains. The arm's frame and the core's side were computed from the MIM
size, so a smaller MIM moved the RFOUT corner inwards while the 79.8 um bias
resistors along the edges kept their places, and the two overlapped. The arm now
keeps a 29 um room for the MIM whatever its size, and the MIM sits in the corner of
that room nearest RFOUT, so the core's side stays 116.8 um, set by the resistors.

## Top plate met at its edge

With the MIM in the corner of its room, a 15.9 um square MIM put its top plate's
lower edge 0.05 um below the metal 4 line from the C switch's sources, and Magic's
rule met4.5a (spacing near large metal 4) failed eight times. The MIM is now 14.88 x
17 um, so the line meets the top plate more than 1 um above its lower edge, and
layout/lattice_core.py says that LMIM must stay at 17 um or more.

## Loss and match moved by the zero drain-source voltage

The 1 pV of DC that now sits on the sparam and core decks' port 1 sources (see the
section on the phase difference at zero drain-source voltage) moves magnitudes too.
On the re-centred extracted core at ss_hot, `signoff sim signoff/bit180.toml sparam
--corner ss_hot --samples 0` gave 2.014 dB of loss and -14.71 dB of match without it
and 2.046 dB and -14.59 dB with it. Every figure of the re-centred core is now taken
with the offset, and the sweeps that chose its sizes were repeated with it.

## Drivers' charge per edge understated

The rejection rows hold 5 uA on VREG as the drivers' average current, and the
documents read it as 8 million state updates a second at 0.6 pC an edge, a figure from
the plan's budget. A scratch copy of the top level with a 0 V source in the drivers'
VREG lead (`signoff sim` of a one-off deck, not kept) gave 0.65 to 0.66 pC an edge on
the schematics at tt and 0.83 to 0.87 pC with the blocks extracted at tt, ss_cold and
ff_cold, with the 91 um switches of the re-centred core. The extracted S1 and S2 tracks
and the wider gates account for the difference. The datasheet now counts 0.86 pC an
edge, so 5 uA stands for about 5.8 million updates a second, still almost six times
the 1 MHz rate that it states.

## Divider tap joined to the reference in the macro

The first macro script landed its metal 4 link from TAP to FB at fixed points in the
regulator's frame. The faults check of `signoff run signoff/bit180.toml` then could not
run the planted input_pair_swap at any corner: that patch moves FB to the other gate
of the input pair, so the fixed point now sat on the VREF gate, the macro's
extraction no longer matched its schematic (VREF carried the divider's resistor ends),
its nets kept Magic's own names, and the startup deck stopped on its probe of VREG.
layout/bit180_macro.py now reads where the regulator labels TAP, FB and EN and lands
its vias there, so a redrawn regulator is met where its ports are. With the patch
applied to a copy, the macro matches its schematic again.

## Misnamed load node accepted silently

ngspice makes a new node of any name that an element line gives. A scratch run of the
gate_ripple deck at tt with the 5 uA load on a misnamed node inside the macro (`signoff
sim signoff/bit180.toml gate_ripple --at fripple=20e6`, deck not kept) ran to the end
and gave 59.56 dB, against 59.53 dB with the load in place, so the load had quietly
gone. The rejection and gate_ripple decks now feed the load through a 0 V source from
VREG to a node of their own and stop when that node is not at VREG, and a deck with the
misnamed node now stops at its operating point.

## VSS pin short of the macro's edge

The macro's VSS pin was drawn as a 1 um square centred 0.75 um from the left edge, so
the LEF view put it 0.25 um inside the boundary, while every other pin touches it. The
LEF check of `signoff run signoff/bit180_macro.toml` passed, and the gap showed only
when the datasheet script sorted the pins by edge. A router that looks for pins on the
boundary would not find it. layout/bit180_macro.py now centres the square 0.5 um from
the edge, at the end of the VSS rail, and the datasheet script counts a pin as on an
edge only where it touches it.
