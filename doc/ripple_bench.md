# Ripple bench step and settling

The ripple bench (benches/ripple.sp) puts 100 mVpp at 20 MHz on VDD, drives the input
with a 2.4 GHz carrier and simulates each state for 400 ns at a 10 ps step. The spur is
taken from the FFT of the last 200 ns of the differential output. That window holds
exactly 480 carrier periods and four ripple periods, so the carrier and both sidebands
fall on whole bins, and the step must divide it evenly. The bench used to settle for
500 ns at a 5 ps step. It now settles for 200 ns at 10 ps and takes about a third of the
time. The model bench's ripple deck (benches/model/ripple.sp) runs the same transient
in the reference state and has the same step and settling.

Every figure below comes from the extracted core (capacitance only) with the drivers
and the regulator as schematics.

## Settling

The carrier's start-up is read from the present bench's records. The other waveforms
come from copies of the present tt and ss_hot decks run at 10 ps for 700 ns, which also
save VREG, the driver outputs, the gate of one switch of each kind and the MIM node of
one arm (see Runs).

The carrier reaches its final level to within 1 part in 10,000 after 1.5 ns. The
ripple on an on-gate reaches its steady amplitude (43.5 uV at tt) within the first
ripple period. Two parts settle more slowly. The MIM node behind an off switch is held
only by its 75 kohm bias resistor, and its start-up offset decays with a time constant
of about 150 ns. At tt it moves the spur by at most 0.02 dB once the window starts
50 ns or more into the run. At ss_hot the regulator is still settling at 700 ns. VREG
falls by about 50 uV over the run, and the ripple on an on-gate falls from 45.3 to
43.8 uV. The spur therefore falls by about 0.02 dB for every 50 ns of settling, and a
shorter settling reads it slightly high, which is the safe side. With 200 ns it reads
0.13 dB high at ss_hot.

## Step

At 10 ps the simulator takes steps of exactly 10 ps, about 42 to a carrier period, but
its time points lie off the output grid. `linearize` interpolates every sample between
them except the last, which is the simulator's own point at the stop time. That one
sample adds a flat floor about 140 dB below the carrier and lifts the spur by up to
0.10 dB (reference state at tt). In windows that end before the last sample, the 10 ps
records give the same spur as the 5 ps ones to within 0.01 dB, except the inverted
state at tt, which reads 0.07 dB lower at 10 ps.

At 20 ps the spur rises by 7 to 15 dB and moves by several dB with the window's
position in the record. This is the numerical floor and not the circuit, so 10 ps is
the coarsest step kept.

## Comparison

Run times are wall-clock seconds for both states of one corner. They were taken with
up to four runs side by side on a shared eight-core machine and vary by about 20 %.

| Step | Settling | Corner | Spur, reference state | Spur, inverted state | Run time |
|---|---|---|---|---|---|
| 5 ps | 500 ns | tt | -109.59 dBc | -109.52 dBc | 204 s |
| 5 ps | 500 ns | ss_hot | -106.49 dBc | -106.48 dBc | 198 s |
| 10 ps | 500 ns | tt | -109.49 dBc | -109.48 dBc | 136 s |
| 10 ps | 500 ns | ss_hot | -106.44 dBc | -106.43 dBc | 137 s |
| 20 ps | 500 ns | tt | -99.14 dBc | -94.10 dBc | 102 s |
| 20 ps | 500 ns | ss_hot | -99.08 dBc | -97.02 dBc | 107 s |
| 5 ps | 200 ns | tt | -109.59 dBc | -109.52 dBc | 137 s |
| 5 ps | 200 ns | ss_hot | -106.36 dBc | -106.35 dBc | 138 s |
| 10 ps | 300 ns | tt | -109.49 dBc | -109.48 dBc | 77 s |
| 10 ps | 300 ns | ss_hot | -106.36 dBc | -106.35 dBc | 81 s |
| 10 ps | 200 ns | tt | -109.49 dBc | -109.48 dBc | 63 s |
| 10 ps | 200 ns | ss_hot | -106.31 dBc | -106.30 dBc | 65 s |

The chosen setting, 10 ps with 200 ns of settling, moves every spur by at most
0.18 dB from the present bench (ss_hot), against the 0.5 dB allowed. The carrier at the
output is 0.005 dB lower in every 10 ps run (115.11 against 115.18 mV at tt, 109.25
against 109.31 mV at ss_hot). The flip between the two states' carriers in the window
is 180.009 deg at tt and ss_hot at every setting up to 10 ps.

## Model bench

The model bench's ripple deck was changed in the same way. It simulates only the
reference state, and its transistor spur moves exactly as the ripple bench's does. The
model's own spur does not depend on the deck.

| Step | Settling | Corner | Transistor spur | Model spur | Agreement | Deck time |
|---|---|---|---|---|---|---|
| 5 ps | 500 ns | tt | -109.59 dBc | -109.67 dBc | 0.08 dB | 113 s |
| 5 ps | 500 ns | ss_hot | -106.49 dBc | -107.08 dBc | 0.59 dB | 113 s |
| 10 ps | 200 ns | tt | -109.49 dBc | -109.67 dBc | 0.18 dB | 35 s |
| 10 ps | 200 ns | ss_hot | -106.31 dBc | -107.08 dBc | 0.77 dB | 41 s |

The row model_spur_agreement allows 3 dB. The whole model bench at tt and ss_hot, run
side by side, now takes 45 s instead of 118 s.

## Runs

You can repeat every run from the project's root after `make setup layout`.

| Rows | Run |
|---|---|
| 5 ps, 500 ns | `signoff sim signoff/bit180.toml ripple --corner tt` and `signoff sim signoff/bit180.toml ripple --corner ss_hot --out build/signoff/ripple_ss_hot`, with the bench before the change |
| Every other ripple row | Copies of those two run folders, each with a `.spiceinit` holding `set ngbehavior=hsa` and `set num_threads=1`, and both `tran 5p 700n 0 5p` lines changed to the step and to a stop time of the settling plus 200 ns. They are run with `ngspice -b run.sp` and measured with `python3 -m bit180meas ripple --dir FOLDER` and `--dir FOLDER/state1`. |
| Waveforms under Settling | Copies as above at 10 ps and 700 ns, with v(xdut.vreg), v(xdut.s1), v(xdut.s2), v(xdut.xcore.gl1), v(xdut.xcore.gc1) and v(xdut.xcore.b1) added to `.save` and written by `wrdata` before `linearize` |
| 10 ps, 200 ns | `signoff sim signoff/bit180.toml ripple --corner tt,ss_hot` with the changed bench. Copies of the present decks with the same change gave the same spurs. |
| Model bench, 5 ps, 500 ns | `signoff sim signoff/bit180.toml model --corner tt --out build/signoff/model_tt`, and the same at ss_hot into build/signoff/model_ss_hot, with the deck before the change |
| Model bench, 10 ps, 200 ns | `signoff sim signoff/bit180.toml model --corner tt,ss_hot --out build/signoff/model_after` with the changed deck |

A copy left at 5 ps and 700 ns gives the same tt records as signoff to the eight
digits that a plain copy writes (signoff writes ten), and the same spurs to 0.001 dB.
The carrier level and the flip come from the carrier bin of each state's record in the
200 ns window.
