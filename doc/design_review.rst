Design review
=============

The plan was reviewed against the specification before any circuit was written.
Each finding below is a case that failed the plan, with its fix and the test or run
that covers it. A second review of the plan added the case marked S1. The layout,
model and crossing sections of the plan were reviewed again after the first cut, and
that review and a review of the first cut's own results added the cases L1 to L5.
The plan's steps past the specification (supply rejection at every frequency, the
enable input, the drawn driver and regulator) were reviewed before that work and
added E1 to E5. The regulator's new compensation, a route that the plan had not
named, was reviewed by reading and by ngspice runs on the schematic at the corners
and 48 crossings, which added D1 to D4. The built specification (drawn
core, model and datasheet) was reviewed again, which added B1 to B10. The landed compensation was reviewed again with the runs of a clean-clone
CI run and mutations of the new model, record and datasheet code, which added G1 to
G4. The plan for the RF margins and the power handling, and for drawing bit180 as one
macro, was reviewed by reading, with small numpy models and one Magic extraction of
two switches in one deep n-well, which added H1 to H5.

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
     - The planted fault cout_plate (tests/cases/faults/cout_plate.patch), which
       must fail model_rejection (see L3 for why that row rather than the spur).
   * - R2
     - The models configuration runs no DRC, LVS or extraction, so the layout
       fault has nothing to fail and the rows would run on the schematic.
     - serious
     - The drawn core gets a configuration of kind analog of its own, and its
       layout key in the main configuration.
     - signoff/lattice_core.toml runs DRC, LVS and extraction of the drawn core and
       judges the core's phase difference at tt, ss_hot and ff_cold. Its planted
       fault (one MIM drawn 2 um short) fails LVS. The core's layout key in
       signoff/bit180.toml makes every bit180 row simulate the extracted core.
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
     - Measurement tests with a dead and a latched regulator waveform, and the
       planted fault input_pair_swap (the input pair's gates swapped), which latches
       VREG near ground and fails startup_time at every corner.
   * - R5
     - Symmetry fixes the phase difference at 180 degrees in both the model and the
       transistors, so the model agreement row can never fail.
     - serious
     - Project rows compare the reference state's S21 phase and the loss, and hold
       the model's own spur prediction.
     - Rows model_reference_phase (at most 1 degree), model_loss (at most 0.2 dB at
       2.4 and 4 GHz) and model_spur (at most -55 dBc) of the model bench at every
       corner. In `signoff sim signoff/bit180.toml model` at the four corners the
       model's phase difference agrees within 0.005 to 0.21 degrees, its reference
       phase within 0.014 to 0.23 degrees and its loss within 0.018 to 0.083 dB, the
       worst of each at ss_hot.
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
   * - L1
     - The model's reference phase at 2.4 GHz misses the transistors' by about
       1 degree with every fitted parameter exact if it takes the inductor as a fixed
       11.3 nH. inductor_q10 is a causal ladder whose inductance falls from 12.04 nH at
       0.5 GHz to 10.56 nH at 4 GHz at Q = 10. A fit to the core without the 30 fF lead
       estimates adds 2.5 to 3.0 degrees, and an arm taken as a two-terminal impedance
       without its capacitances to ground adds 4.3 degrees. The loss comparison moves
       by only 0.03 to 0.14 dB and catches none of these.
     - serious
     - The model evaluates the inductor's own ladder, includes the inductor-lead estimates and
       solves the lattice node by node. Its block simulation is the core with the
       inductors and leads attached, and the whole-bit AC runs at 2.4 and 4 GHz.
     - Rows model_agreement, model_reference_phase and model_loss at every corner,
       and tests/test_model.py, which holds the node solution to the closed-form
       ideal lattice in both states and the model's ladder to ngspice's own
       inductor_q10 (tests/test_inductor.py). The fit's worst error on any entry of
       the core's four-port S is 0.003 to 0.010 over the corners.
   * - L2
     - No row compares the model's supply-to-phase conversion with the transistors.
       Its spur is held only to -55 dBc while the transistors give -88 to -91 dBc, so
       a model 6 dB high (no half for each sideband) or 12 dB low (one on-gate instead
       of four) passes. A transfer taken from VDD to VREG misses each gate's own Rg
       Cgg pole near 48 MHz, which reads the spur 0.7 dB high at 20 MHz and 16 dB high
       at 300 MHz.
     - serious
     - The transfer is taken from VDD to the gate of an on switch inside the core. The
       model bench runs the whole bit's ripple transient in the reference state, and a
       project row holds the model's 20 MHz spur within 3 dB of it.
     - Row model_spur_agreement at every corner, and a spur test in
       tests/test_model.py against the closed-form lattice that a factor of 2 in the
       slope or the ripple fails. In `signoff sim signoff/bit180.toml model` at the
       four corners the model gives -88.4 to -90.7 dBc against the transient's -88.4
       to -90.8 dBc, within 0.02 to 0.11 dB.
   * - L3
     - With the output capacitor's bottom plate on VDD, the spur rises only to -47 to
       -54 dBc (-54.2 dBc at ff_cold), so a planted fault aimed at the -55 dBc row is
       caught with about 1 dB to spare.
     - minor
     - The model prints its rejection from VDD to the on-gates at 20 MHz, held by a
       project row to at least 20 dB. The fault is aimed at that row, which falls from
       37 to 41 dB to about 0 dB.
     - The planted fault cout_plate, which fails model_rejection at every corner.
       Run on a patched copy with `signoff sim signoff/bit180.toml model` at the four
       corners, the fault takes the model's rejection from 38.1 to 42.9 dB down to
       1.2 to 1.7 dB, the model's spur from -88.4 to -90.7 dBc up to -47.2 to
       -52.9 dBc, and the transistors' spur from -88.4 to -90.8 dBc up to -47.1 to
       -52.8 dBc.
   * - L4
     - The sparam measurement took the phase difference and the imbalance from S21
       alone, but the device models make the core slightly non-reciprocal. At tt the
       first cut gave 179.995 to 180.281 degrees and 0.044 dB of imbalance from S12,
       against 180.003 to 180.178 degrees and 0.012 dB from S21.
     - minor
     - The phase difference, the insertion loss and the imbalance are each the worst
       over S21 and S12. The README's port table calls the network nearly reciprocal
       and says that both directions are measured.
     - test_non_reciprocal_lattice in tests/test_sparams.py, with S21 the worse
       direction and then S12. sparam at every corner, which at tt now prints 179.99
       to 180.28 degrees and 0.044 dB.
   * - L5
     - At tt alone the phase difference falls to about 176 degrees near 5.5 GHz, out
       of band, while the other corners stay at 180.000 degrees. The failure log also
       quoted a mismatch spread of 179.4 to 180.6 degrees that no sign-off run shows.
     - minor
     - None in the design. Runs show that the switches' zero drain-source voltage
       leaves operating-point residues that differ between the states at tt, which the
       L arm's resonance near 5.5 GHz magnifies. The cause, its runs and the mismatch
       spread of 179.74 to 180.30 degrees are recorded in Design failures, section
       "Phase difference moved by the operating point at zero drain-source voltage".
       Every figure in that document names its run.
     - sparam at every corner, core at tt, copies of the tt decks with a small DC
       offset on a port, and sparam at tt over 30 mismatch samples, each named in
       Design failures.
   * - B1
     - The datasheet advised ripple below 37 mVpp between 44.7 and 501 kHz, but
       37 mVpp gave -54.90 dBc at ss_hot, and the band was quoted from the innermost
       failing samples. The README gave other figures.
     - serious
     - The allowed ripple keeps about 1 dB of margin and is rounded down, and the
       band runs out to the nearest passing sample on each side (or the record's
       end). The README quotes the datasheet's text. With the present regulator the
       model's spur meets the limit at every ripple frequency, so both documents
       say that instead.
     - tests/test_datasheet.py, cases with spurs over the limit at both band ends
       and inside the band, in both orders of the worst sample, which assert the
       text and that the quoted ripple keeps the spur 1 dB inside the limit.
   * - B2
     - Record and datasheet code passed its tests with a factor of 2 or a sign
       wrong, and no test called the model bench's compare().
     - serious
     - Known-answer tests of the spur record, compare() and the datasheet's
       record-derived sentences.
     - tests/test_records.py (record rows at 1 and 20 MHz against the spur of a
       known transfer within 0.01 dB), tests/test_model.py (compare() on a
       hand-built network) and tests/test_datasheet.py (unequal values in both
       orders). Case G2 extends these.
   * - B3
     - The locked agreement row's model side is 180 degrees by symmetry, yet it
       was labelled as model against extracted core, and the transistors' AC
       transfer was called the model's rejection.
     - minor
     - The datasheet and the README label the agreement row as the extracted
       core's distance from 180 degrees and the rejection row as the transistors'
       transfer.
     - tests/test_datasheet.py, test of the model rows' labels.
   * - B4
     - Datasheet figures traced only to a configuration, so none could be tied to
       a run, and the inductor paragraph named no source.
     - minor
     - The datasheet gives the commit and date of the runs it was made from and
       names the record behind every record-derived figure.
     - tests/test_datasheet.py, tests of the commit and tree of the runs and of the
       inductor paragraph's record.
   * - B5
     - The population's 100 % pass rests on a 1 % (one sigma) inductor tolerance
       that the datasheet never asked of the user.
     - minor
     - The operating conditions and the population record's header ask for the
       four inductors matched to 1 % (one sigma) with equal leads.
     - tests/test_datasheet.py, which reads the tolerance from the population
       record and fails without it.
   * - B6
     - Magic extracts metal 4 over metal 3 inside each MIM's capm area (59 fF on
       the core's MIM), which capm screens in silicon, so every extracted figure
       carries about 3.5 % more C per arm than silicon.
     - minor
     - Sign-off keeps Magic's netlist. The silicon estimate runs the sparam,
       loopgain, rejection and startup decks at the four corners with the overlaps
       of the core's four MIMs and the regulator's 48 units removed, beside the same
       decks on Magic's netlist.
     - doc/records/silicon.csv (`make record-silicon`, tests/test_silicon.py), quoted
       in the README's section on the core's layout and in the datasheet.
   * - B7
     - The port bias resistors sat in a half cell that lay in the bands of arms 1
       and 2 (RFIN) and 3 and 4 (RFOUT), so series and cross arms differed.
     - minor
     - Each arm carries the bias of its two ports, and the control tracks change
       places at each corner, so every arm has the same surrounding (Design
       failures, section "Arms unequal after the port bias moved into the arm
       cell").
     - tests/test_arm_capacitance.py on the extraction that `make pytest` writes,
       largest difference 0.55 %, with hand-written cases of arms 2 % apart in
       both directions.
   * - B8
     - The README said that the RF ports are connected from above, though metal 5
       is the top metal, and called the MIM overlap most of the wiring capacitance.
     - minor
     - The README says that the ports are labelled on metal 5, the top metal, and
       that the overlaps are 41 % of the core's wiring capacitance.
     - None, a correction of the text.
   * - B9
     - The planted fault named divider_tap swaps the input pair's gates.
     - minor
     - It is renamed input_pair_swap.
     - signoff/bit180.toml, fault input_pair_swap.
   * - B10
     - Each switch had one 0.5 um substrate tap on one side, 4.8 um from its
       diffusion.
     - minor
     - Each switch has a second tap on its other side, 0.6 um from the diffusion.
     - DRC and LVS of `signoff run signoff/lattice_core.toml`.
   * - E1
     - supply_rejection could not pass by the plan's routes. More capacitance from the
       pass gate to VDD gave 0.85, 0.78 and 2.19 dB near 200 kHz for 15, 60 and
       240 pF, and a plain filter on the drivers' supply drops too much at the update
       rate.
     - serious
     - The compensation capacitor goes into the source of a cascode of the input
       pair instead of onto the pass gate, which then follows VDD above the crossover
       (Design failures, section "Regulator rejection least near 200 kHz"). The
       drivers stay on VREG, so no gate drive is lost.
     - Rows supply_rejection, spur_every_frequency and toggle_droop at every corner,
       the rejection and toggle benches at the crossings (doc/crossings.md), and the
       planted fault cc_on_gate, which fails supply_rejection.
   * - E2
     - A wake time measured against the on-gate's own final value passes a
       regulator that never wakes.
     - serious
     - The wake is measured against 7/6 vref to the end of a run of at least 20 us.
     - Rows wake_time, wake_overshoot and wake_monotonic at every corner. The wake
       measurement refuses a run whose VREG is not asleep before EN rises, and prints
       the run's length for a regulator that never wakes (tests/test_enable.py).
   * - E3
     - The planned driver fault (S2's pull-down left off the enable) cannot fail
       isolation, because VREG is 0 V with EN low.
     - serious
     - The fault is aimed at disable_time, entered from STATE = 1.
     - The planted fault s2_off_enable (tests/cases/faults/s2_off_enable.patch),
       which leaves the carrier on to the end of the disable run, 80 ns after EN
       falls, at every corner.
   * - E4
     - Once the driver and regulator are drawn, a schematic patch reaches no
       simulation, so the circuit faults escape.
     - serious
     - From the drawing on, each circuit fault patches the schematic and the layout
       script together.
     - The faults input_pair_swap, cc_on_gate, cout_plate and s2_off_enable, each
       with build = "make layout" in signoff/bit180.toml, caught at every corner in
       the faults check with the extracted driver and regulator.
   * - E5
     - A function bench that walks from isolated back to enabled runs a wake with the
       carrier on, over a million time points.
     - serious
     - The function walk ends at isolated, and the wake bench has no carrier.
     - The function bench (240 ns, EN falls at 200 ns) and the wake bench (no
       carrier), and the time of a clean-clone CI run.
   * - D1
     - At ff, 85 C and 1.98 V with no load the output error was 1.37 % (vref 1.17 V)
       and 1.31 % (vref 1.23 V), because the mirror's output device fell out of
       saturation. The project row ran this crossing only at 1.62 V. The as-built
       regulator had the same fault (1.45 %).
     - serious
     - The mirror is 16/2 um instead of 8/4 um, and regulator_error_fast_hot runs at
       both supply ends (Design failures, section "Output error at ff, 85 C and
       1.98 V").
     - Row regulator_error_fast_hot on ff_cold at 85 C, 1.62 and 1.98 V, both vref
       tolerances, 0 and 50 uA.
   * - D2
     - The rejection rows are taken at the bit's own load, but a DC load on VREG puts
       the pass device at ss_cold near the edge of saturation. At ss_cold the least
       rejection was 25.6 dB at 10 uA, 16.7 dB at 25 uA and 9.6 dB at 50 uA.
     - minor
     - The datasheet states the rejection with the drivers' average current, and the
       row also holds at 5 uA, eight times the current at the 1 MHz update rate that
       the datasheet states.
     - Row supply_rejection at iload 0 and 5 uA, every corner and every crossing.
   * - D3
     - The rejection bench had no check that the regulator regulates. With the input
       pair swapped the regulator latches at 0 V and the rejection reads 90 to 103 dB.
     - minor
     - The bench prints the on-gates' operating point, and the measurement fails when
       an on-gate is more than 2 % from 7/6 vref.
     - Latched-regulator cases in tests/test_rejection.py, in both states.
   * - D4
     - A fast VREG discharge in a future sleep mode drives X below ground through the
       compensation capacitor. With a 40/0.15 um pull-down, X reached -0.55 to
       -0.65 V, which forward-biases its junctions.
     - minor
     - VREG falls through the divider alone in sleep, X is held at VSS and the
       cascode gates are grounded, so MC2 is off (Design failures, sections "VREG at
       VDD in sleep" and "VREG below ground at the wake").
     - Rows sleep_current, wake_time and wake_monotonic at every corner. A copy of
       the wake decks with EN falling keeps X within 0.6 mV of ground for 60 us.
   * - G1
     - The rejection rows are small-signal. With 100 mVpp of ripple in a transient
       at ss_cold, the rejection at the on-gate was 1.3 to 1.8 dB below the AC figure
       near 200 and 647 kHz, because the ripple's troughs nearly take the pass device
       out of saturation.
     - minor
     - A transient bench (gate_ripple) runs 100 mVpp at 200 kHz, 647 kHz and 20 MHz
       with 5 uA on VREG at every corner, and the datasheet quotes its least value
       beside the AC figure.
     - Row supply_rejection_large, at least 20 dB, and the datasheet tests on that
       sentence in both orders.
   * - G2
     - Of 39 single slips in the model, record and datasheet code, 14 passed every
       test, among them dRon/dVg taken over one gate step, the worst-spur band
       starting at 100 kHz, the peak-to-peak ripple taken as the amplitude and a NaN
       written into the spur record.
     - serious
     - dRon/dVg and the worst-spur figures are functions of their own, and every slip
       has a known-answer test (a transfer with a known peak on either band edge, a
       known Ron against gate voltage, a record with known rows and statuses, and
       datasheet cases in both orders). The tests found two faults, a NaN from a
       record reaching the datasheet and an allowed ripple rounded up, both mended.
     - tests/test_model.py, tests/test_records.py and tests/test_datasheet.py. 44
       single slips applied to a copy of the project, the named ones among them, each
       fail at least one test.
   * - G3
     - CI had grown to almost 16 minutes. The ripple bench took most of it, 700 ns
       of transient at 5 ps steps in each state.
     - minor
     - The ripple bench and the model bench's ripple deck settle for 200 ns and run
       at 10 ps, which moves every spur by at most 0.18 dB at tt and ss_hot, both
       states. At 20 ps the numerical floor lifts the spur by 7 dB or more.
     - The comparison in the document Ripple bench step and settling, and the time
       of a clean-clone CI run.
   * - G4
     - At every corner VREG rose to 1.21 to 1.30 V during start-up, stalled and fell
       27 to 38 mV before it settled, which the 2 % start-up row allowed.
     - minor
     - The output cascode cut off while the loop slewed. Two 1.3 uA keep-alive sources
       into the mirror keep it conducting (Design failures, section "Start-up stall
       at the end of the slew").
     - Row startup_monotonic, at most 10 mV of fall before the 2 % band, at every
       corner.
   * - H1
     - A target of no junction forward-biased by more than 0.4 V at 10 dBm cannot be
       met. With a grounded body the junction sees the port's own swing (0.68 V at
       10 dBm), and with a floating body it sees the body's level plus half the off
       switch's drain-source swing (0.615 V).
     - serious
     - Power handling becomes a figure: the largest available input power at which no
       switch junction is forward-biased by more than 0.4 V and no two terminals of a
       switch are more than 1.98 V apart. The stress bench finds it at every corner,
       and the datasheet states it beside the P1dB.
     - Row power_handling, at least 4 dBm at every corner (stress bench), and the
       stress bench in the crossings at both temperature ends.
   * - H2
     - A P1dB goal of 15 dBm puts the off switch's drain-source swing near 2 V and its
       floating gate about 1 V above the lower terminal, so the off switch conducts on
       every peak. A P1dB could be quoted where the stress limit already fails.
     - serious
     - No P1dB goal. The P1dB stays the specification's stretch row, and the datasheet
       says that the junctions conduct into the substrate between the power handling
       and the P1dB.
     - The datasheet's Input power section and its test, the p1db record.
   * - H3
     - A floating body in one deep n-well changes neither loss nor match, because a
       body shared by the switches is a virtual ground for the differential signal.
       A well for each switch gains only 0.3 to 0.5 dB of match, and the planned
       goals (2.2 dB with -14 dB) lay beyond the front of the as-built lattice.
     - serious
     - No floating body. The lattice's crossover moved from 1.13 GHz to near 3 GHz
       (5.1 nH, a 14.88 x 17 um MIM and 91 um switches, sqrt(L/C) still near 100 ohm),
       which moves the L arm's resonance with the off capacitance up and away from the
       band and shrinks the MIM bottom plates on RFOUT.
     - Goals of at most 2.2 dB of loss and at most -14 dB of match at every corner on
       the extracted core (sparam bench).
   * - H4
     - A deep n-well on VREG is pulled below ground in sleep by the switches'
       parasitic npn with a carrier present, and on VDD it carries part of the supply
       ripple onto every body, which the model does not see. Magic extracts the well
       junctions as linear capacitors, so no simulation would show either.
     - minor
     - No deep n-well in this design. Any later floating-body step puts the well on
       VDD, adds the kit's well diodes and npn at bench level with the drawn areas,
       and gives the model a transfer from VDD to the body.
     - None in this design, which has no deep n-well.
   * - H5
     - With the macro as the only listed cell of bit180, the model bench, whose cell
       list names the three blocks, is refused, and the loop-gain bench, which
       instantiates the blocks itself, would run its row on schematics.
     - serious
     - bit180 lists the macro beside the three blocks, each with its layout, so that
       the benches of the whole bit run on the macro's extraction and the loop-gain
       and model benches on the blocks'. The macro's GDS depends on the blocks' GDS
       and scripts in the Makefile, so a planted fault in a block reaches the macro's
       extraction, and the probes inside the macro take the flat names of that
       extraction.
     - Every row of signoff/bit180.toml, whose run folders show the macro's
       extraction in the whole-bit benches and the blocks' in loopgain and the
       model; the four faults of bit180, each caught through the macro's build at
       every corner; a deck with a misnamed probe or load node stops (tried on the
       toggle and gate_ripple decks).
