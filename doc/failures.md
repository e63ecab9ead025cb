# Design failures

Each entry is a failure met while designing bit180, with its cause and its fix.

## Switch on-resistance read low in plain decks

Scratch decks outside signoff gave a 70 um switch an on-resistance of 9.2 ohm at
ff_cold instead of 11.9 ohm, so the first width sweeps showed about 0.2 dB too
little loss. In ngspice's default compatibility mode, a subcircuit parameter named
`l` (the inductor model's) changed how the nfet_01v8 model was evaluated. signoff
runs ngspice with `ngbehavior=hsa`, which gives the right value. Plain decks now set
`ngbehavior=hsa` in their `.spiceinit` as well.

## Phase difference of 0.56 degrees on a symmetric lattice

The nominal ss_hot sparam run showed a phase difference of up to 180.56 degrees at
4 GHz, although the four arms are identical. Every switch sits at exactly zero
drain-source voltage, and the operating point leaves about 1e-18 V of sign noise on
it. That flips BSIM4's source and drain on some off switches, which moves their gate
capacitance split in the AC analysis. With ideal gate sources in place of the driver
the difference is 180.00 degrees. It is a model artefact of about 0.5 degrees
against a 4 degree limit and is left as it is. It also sets most of the spread over
mismatch (179.4 to 180.6 degrees).

## Error amplifier dead at ss_cold

The first regulator used pfet_01v8 for the mirror load (W = 2 um, L = 1 um) and for
the pass device. At ss_cold the mirror needs more than 1.2 V of gate drive for 2 uA,
which a 1.62 V supply cannot give, so the amplifier stopped and VREG sat at 1.61 V,
12 % from its target. The mirror and the pass device are now pfet_01v8_lvt.

## Start-up overshoot at ff_cold

The first regulator overshot by 112 mV at ff_cold against the 100 mV limit. During
the supply ramp the Miller capacitor tied the pass gate to VREG, so VREG followed
VDD past its target while the amplifier's tail slewed the 12 pF too slowly. The fix
has three parts: 15 pF from the pass gate to VDD, a strong-inversion input pair
(W/L = 1/4) and an 8 uA tail. The overshoot is now at most 10.6 mV.

## Pass device leakage at ff, 85 C and 1.62 V

A low-threshold pass device of W/L = 20/0.35 leaked more than the divider current at
ff, 85 C and 1.62 V (a crossing outside the four corners), and VREG rose 2.8 % above
its target. The pass device is now W/L = 40/1, which gives 0.80 % there.
