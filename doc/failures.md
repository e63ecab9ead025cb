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
