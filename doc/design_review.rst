Design review
=============

The plan was reviewed against the specification before any circuit was written.
Each finding below is a case that failed the plan, with its fix and the test or run
that covers it. A second review of the plan added the case marked S1.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A planted lattice fault that moves a cross arm's C-path gate to S1 is the
       correct wiring, so it changes nothing. Once the core is drawn, no schematic
       patch to the core reaches a simulation.
     - serious
     - The circuit fault that must move a figure of the model goes into the
       regulator, which stays a schematic: its output capacitor's bottom plate on VDD.
     - Not built yet. The fault comes with the model and stands in the pending list.
   * - R2
     - The models configuration runs no DRC, LVS or extraction, so the layout
       fault has nothing to fail and the rows would run on the schematic.
     - serious
     - The drawn core gets a configuration of kind analog of its own, and its
       layout key in the main configuration.
     - Not built yet. The layout, its configuration and its fault stand in the
       pending list.
   * - R3
     - The phase difference sits on the wrap point of the angle, so a perfect
       design prints -180 at some frequencies.
     - serious
     - Every phase difference is reduced modulo 360 into [0, 360) before any
       minimum, maximum or comparison.
     - Measurement tests with an ideal lattice at exactly 180 degrees and at 179
       and 181 degrees in both orders.
   * - R4
     - A regulator latched by a swapped feedback input passes start-up when it is
       judged against its own last value.
     - serious
     - Start-up is judged against the target (divider ratio times vref) and must
       hold to the end of a 20 us run. A run that never settles prints its length.
     - Measurement tests with a dead and a latched regulator waveform. The planted
       fault (tap on the inverting input) is not built yet and stands in the
       pending list.
   * - R5
     - Symmetry fixes the phase difference at 180 degrees in both the model and the
       transistors, so the model agreement row can never fail.
     - serious
     - Project rows compare the reference state's S21 phase and the loss, and hold
       the model's own spur prediction.
     - Not built yet. The model bench stands in the pending list.
   * - R6
     - At ss_cold the regulator has 0.185 V of headroom (0.135 V at the ripple
       trough), and a loop-gain point taken in dropout reports a margin for a loop
       that does not regulate.
     - minor
     - The pass device is sized at that corner. The loop-gain bench prints the
       output error beside the margin, held to 1 % by a project row.
     - loopgain at ss_cold at both loads (row regulator_error).
   * - R7
     - Output-pole compensation has no phase margin at zero load, and a bleeder
       that lifts the pole costs the rejection at 20 MHz.
     - minor
     - Miller compensation with a nulling resistor, no bleeder, an output capacitor
       of at least 20 pF.
     - loopgain and ripple at every corner.
   * - R8
     - The ripple sensitivities were underestimated, so the unregulated spur is
       -43.5 to -46 dBc.
     - minor
     - The regulator must reject at least 20 dB at 20 MHz at ss_hot and ss_cold.
     - ripple at every corner.
   * - R9
     - The lattice budget was taken at typical. At ss_hot the loss nears the limit,
       node (a) resonates at 6 to 7 GHz, and at ff_cold the match nears -10 dB with
       wiring.
     - minor
     - The switch width is a parameter sized at ss_hot for loss and at ff_cold for
       match. The schematic carries lead and wiring estimates.
     - sparam at every corner.
   * - R10
     - Every switch junction sits on the input side, so S22 is worse than S11 and a
       bench driving only port 1 misses it.
     - minor
     - The sparam bench drives both ports in both states, and the match figure is
       the worse of S11 and S22.
     - sparam; measurement tests with unequal S11 and S22 in both orders.
   * - R11
     - At 6 dBm an off series switch sees about 0.77 V and its floating gate nears
       threshold, so the stretch P1dB is marginal. A positive channel bias would cut
       the on-switch drive.
     - minor
     - The channels stay at 0 V and the stretch figure is reported as measured.
     - p1db at tt (stretch row).
   * - R12
     - A 200 uA stability point is the drivers' 3 ns peak, which the output
       capacitor carries, and sizing the loop for it hurts the zero-load margin.
     - minor
     - Stability is shown at 0 and 50 uA (the drivers' average at a 40 MHz toggle
       rate).
     - loopgain at every corner at both loads.
   * - S1
     - The inductor leads lie outside the core, so extraction stops at the IND pins
       and the capacitance of the leads would count as zero once the core is drawn. 30 fF
       more on node (a) lowers its resonance from 7.1 to 5.5 GHz and can take the
       whole match margin.
     - serious
     - Estimates of the leads (30 fF at each end of every inductor) live in the top
       level for good, outside the core, so extraction of the core never removes
       them.
     - sparam at every corner (row return_loss), which always includes the inductor-lead
       estimates. The case holds: the sparam decks of a signoff run, rerun with the
       lead estimates set to zero, give -14.3 dB instead of -13.3 dB at ss_hot and
       -17.2 dB instead of -14.9 dB at ff_cold.
