Design review
=============

The plan was reviewed before any circuit existed by reviewers who had only
the specification and the plan. A second reading of the plan added three
cases (S1 to S3). A review of the first cut, held after it landed on its
netlists, benches and sign-off figures, added R10 to R21. A review of the
drawn core and the model, with one more reviewer on its revision, added
R22 to R39, and a review of the drawn leaves and the run added R40 to
R51, of which R43 stands below. R52 was found later by a sign-off row. Each row below is
a failing case that held, with its severity, the fix or the reason for
none, and the test or run that covers it. The status of each against the
current circuit is kept in the project's review status page.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With no tail source and the centre tap at ground, the pair's gate
       stress reaches 1.9 to 2 V at the fast corners, and the loop gain
       falls near 0.7 at ss_hot with a 3 nH coil.
     - High
     - An rppd from each centre tap to ground sets the current and lifts
       the tank's level; coil of 3.5 to 5 nH; budgets of loop gain at
       least 1.5 at ss_hot and peak gate voltage at most 1.65 V.
     - Rows core_gain and core_stress at every corner and both code ends;
       wake prints vgs_peak_v.
   * - R2
     - Both quadrature modes are stable under in-phase coupling alone, so
       the cores may lock with I lagging Q at some corner or code.
     - High
     - A coupling sign and a designed coupling phase of at least 15
       degrees, chosen together to favour I leading Q.
     - Row sequence (launched in the wrong sequence, every corner, codes 0
       and 7); core prints coupling_lag_deg.
   * - R3
     - A fitted common phase halves an I/Q error and leaves swapped
       outputs reading about 90 degrees.
     - Medium
     - Phases of OQP, OIN and OQN measured from OIP, crossings about each
       output's running mean, sequence from the sign of I's lead.
     - Tests of the measurement code.
   * - R4
     - The varactor's working span at the running swing is 0.65 to 0.8 of
       its small-signal span, so bands overlap by less than designed.
     - Medium
     - Bank step and varactor sized from transient frequencies at the
       running swing; overlap budget 55 MHz at typical. The model takes
       each capacitance from a drive at the running swing (0.63 of the
       varactor's small-signal span at tt) and the coupling's m/2Q offset.
     - Rows band_overlap, model_overlap and model_agreement; the model
       bench prints the varactor's small- and large-signal capacitance.
   * - R5
     - On wake-up the sources rise above wells clamped to ground, and the
       supply sees about 100 mA of inrush.
     - High
     - Wells held at VDD in sleep; header turned on over about 5 ns;
       supply through 1 ohm and 1 nH in the wake bench.
     - Wake prints fwd_bias_v, inrush_ma and vdd_min_v.
   * - R6
     - Enable just after a clock edge gives ready at 100.5 ns; enable in
       the recovery window may be counted an edge late.
     - Medium
     - Ready straight from a flop; enable launched from a falling clock
       edge, with a stated window; the row judged at the window's ends.
     - Row ready_time.
   * - R7
     - The closed clock gate alone draws 0.56 uA at ff_hot, over its share
       of the sleep current.
     - Medium
     - Sleep budget split again; one clock gate at the clock input.
     - Row sleep, clock running; the stopped clock printed beside it.
   * - R8
     - No corner had the largest swing (fast, high supply, cold).
     - Medium
     - ff_cold added to the locked corners.
     - Every row at ff_cold.
   * - R9
     - About 220 CPU-minutes at the first budgets; oscillator benches with
       neither kick nor initial state may never start.
     - Medium
     - Every oscillator bench but wake starts at its running swing;
       whole run about 120 CPU-minutes.
     - CI timed on 8 and on 2 cores.
   * - S1
     - The n-well's spreading resistance is an estimated resistor that the
       extracted core will not have. Where the sequence rests on its lag
       (200 ohm into 100 fF is 35 degrees), an extracted core can pass
       every row while silicon wakes in the wrong sequence.
     - High
     - The lag is drawn: an rppd in series between each coupling
       capacitor and its well. The spreading resistance adds lag of the
       same sign, so losing it weakens but does not reverse the choice.
       The sequence is also run at half and twice the estimate. After
       extraction the estimate goes back in at each bulk.
     - Row sequence_spread; the extracted core's rows once it is drawn.
   * - S2
     - Each mismatch sample starts in quadrature and the error builds up
       with a time constant near 13 ns, so a 25 ns run reads only 64 to
       85 % of the true error.
     - High
     - Each sample's figure is refused unless the phase error over the
       last 10 ns is within 0.05 degrees (1 % of the limit) of that over
       the 10 ns before. On the drawn core the kicks start the cores near
       their locked phases and the error is built within 10 ns: over the
       30 samples of 60 ns runs (clean-clone CI at commit 7e1c064) the
       20-30 ns window read at most 0.024 degrees below the 50-60 ns one,
       so each sample now runs 30 ns (60 ns with a 0.2 degree check
       before, which the extraction's cost did not allow).
     - Bench quad (post script); tests of the settling check.
   * - S3
     - Error figures with only an upper limit were not defined as
       magnitudes, so an output 3 dB low at ready reads -3 and passes.
     - High
     - amp_err_db, quad_err_deg and phase_err_deg are the largest absolute
       deviation over the outputs; f_err_pct of the model will be the
       largest absolute deviation over the codes.
     - Tests of the measurement code (one output 3 dB low reads 3.0;
       mixed signs in both orders).
   * - R10
     - The phase error of 30 mismatch samples reads 12.1 degrees worst,
       12 of them over 5, on the schematic.
     - High
     - Decomposition by device group first. It named the pair devices
       (their 2 nm length draw), then the buffers' output stages, not the
       fixed cap_cmim that the plan blamed. The pairs are drawn in
       common-centroid halves and modelled finger by finger, as
       extracted; the buffers were changed as their own row says.
     - Row phase_mm (30 samples); the decomposition table in the design
       failures page.
   * - R11
     - The 0.3 V forward-bias budget already binds at ff_cold, so the
       coupling can't grow.
     - Medium
     - Budget of 0.45 V peak at every corner and instant, never DC, from
       the junction currents of one pair device.
     - Row core_forward_bias (core.fwd_bias_v, every corner, codes 0 and
       7); wake prints fwd_bias_v.
   * - R12
     - The drive reads 0.63 Vpp at ss_hot against the 0.8 Vpp row.
     - High
     - The buffers were redesigned within their 3.0 mW share, and the
       extra tank load was taken out of the fixed capacitance.
     - Row drive at every corner (wake).
   * - R13
     - The phase-noise margin at ss_hot is about 4 dB by hand estimate,
       and a change for R10 or R12 could take it.
     - Medium
     - No change may lower the ss_hot swing or loaded Q without a hand
       Leeson estimate at ss_hot; the estimate is given with each change
       in the design failures page.
     - Core bench's swing_v at ss_hot; row phase_noise (-110.4 dBc/Hz
       at ss_hot, an estimate, against -105).
   * - R14
     - After drawing, the wiring adds capacitance beyond the 12 fF
       estimate, so f_max at ss_hot and f_min at ff_cold lose their
       margins.
     - Medium
     - Margins on the schematic of f_max at least 5.94 GHz at ss_hot and
       f_min at most 5.07 GHz at ff_cold, with a wider bank step and
       varactor.
     - Rows tune_low and tune_high, on the extraction once the core is
       drawn.
   * - R15
     - The n-well estimate is an ideal resistor inside the cell to be
       drawn, which LVS refuses and Magic does not extract.
     - High
     - Pair bulks and coupling-network ends are ports of gusq_core;
       gusq_analog joins them through the estimates.
     - LVS of gusq_core; row sequence_spread.
   * - R16
     - Enabling the buffers at ff_cold puts 1.78 V across a first-stage
       gate, and no bench checks the buffers' devices.
     - High
     - An off state that holds every buffer device within the oxide
       limit; the whole circuit's stress figure covers the buffers.
     - Wake's vgs_peak_v at ff_cold, with the buffers' devices.
   * - R17
     - Once drawn, a fault in the core's schematic no longer changes what
       is simulated.
     - High
     - The coupling-sign slip crosses core i's tap-to-well joins in
       gusq_analog, outside the drawn cell; the layout fault rebuilds the
       GDS; the bank-weight slip edits layout script and schematic
       together and rebuilds the GDS.
     - The faults check of both configurations: coupling sign caught by
       sequence_spread (the cores lock near in phase), the missing via by
       lvs, bank weight by model_overlap, ready on the third edge by
       seq_bench.
   * - R18
     - The plan's levers give about 2x together, so 12.1 degrees stays
       near 5.6.
     - High
     - The bound was worked again on the decomposition's numbers: the
       fixed capacitance holds about 1 % of the variance, so taking it
       off cap_cmim was not tried. Coupling strength and lag were scanned
       (a 1 fF offset on one core moves the I-lead by 4.0 degrees at 60
       fF and 1.6 kohm, 3.7 at 90 fF, 4.4 at 2.4 kohm).
     - Row phase_mm; the attempts in the design failures page.
   * - R19
     - The well capacitance estimate leaves the cell with the wire loads,
       and the kit extracts no n-well capacitance, so the extraction
       understates the well's load and the forward bias.
     - Medium
     - The well estimate sits in gusq_analog with the spreading resistor,
       sized from the drawn well; a row holds the forward bias.
     - Row core_forward_bias; sequence and phase_mm on the extraction.
   * - R20
     - Extraction multiplies the device count by about 2.5, so the
       oscillator benches and CI grow by the same.
     - Medium
     - Timed: the device count was not the cost. Magic's 2,096 coupling
       capacitors made each iteration five times dearer under the default
       sparse solver. The benches now use ngspice's KLU solver on Magic's
       netlist as extracted, with 10 Gohm shunts for the operating point
       at ss_cold; a finger-merged copy was tried and left out, since
       merging changes the kit's per-instance edge capacitance (design
       failures, "Sign-off run too slow on the extraction"). Under KLU the
       kit's device models are the cost, so the benches simulate no time
       that a figure does not read (quad 30 ns with a 0.05 degree settling
       check, core 20 ns, sleep 150 ns; design failures, "Sign-off run
       still over 30 minutes with the model's benches").
     - CI wall time, recorded in the review status page.
   * - R21
     - Project files named plan steps; two documentation folders; a bias
       cell's defaults unlike its use; CODE pins driven with no source
       impedance.
     - Low
     - Fixed: the pending list says what is not built; one folder, doc;
       gusq_bias has no parameters; every CODE pin goes through 1 kohm.
     - Reading.
   * - R22
     - The drawn core left each coupling network's end about 100 um
       from the well it drives; four routes of 110 to 125 um, about 10
       fF each, were left to the level above and never extracted.
     - High
     - Each network is drawn beside its well and the tank node is
       carried to its coupling capacitor on a shielded TopMetal1 track
       instead, so gusq_analog joins tap and well over a few um
       through the n-well estimate.
     - LVS of gusq_core; rows sequence, sequence_spread and phase_mm
       on the extraction.
   * - R23
     - Single-cut via stacks put about 39 ohm in series with each
       varactor and 63 ohm with each bank switch side, which a
       capacitance-only extraction cannot see: loop gain 1.34 at
       ss_hot, code 7, on a resistance extraction.
     - High
     - Via arrays as wide as the wire on every tank path, each path's
       series resistance summed beside its drawing in the layout
       script (at most 5 ohm). gusq_core's own configuration extracts
       with resistance.
     - Row core_gain_rc (gusq_core configuration, ss_hot, codes 0 and
       7).
   * - R24
     - No guard ring or substrate tie near the pairs, varactors or
       fixed capacitors.
     - Medium
     - A ptap ring to vss around each core's pair row and ptap strips
       along the device rows.
     - DRC and LVS of gusq_core.
   * - R25
     - vcore's decoupling sat in the header, outside the drawn core,
       so the cores' 11 GHz supply current returned through an undrawn
       route.
     - Medium
     - 2 pF of the header's 4 pF moved into the drawn core under the
       pair rows.
     - Reading the drawing; LVS of gusq_core. gusq_analog has no
       header-to-core route to simulate.
   * - R26
     - No dummies at the ends of the pair halves, varactors or bank.
     - Medium
     - A tied-off dummy gate on the field at each end of every pair
       half and varactor, and a dummy unit's caps and resistors at each
       end of each bank; the buffer's stage rows likewise. No dummy is a
       transistor, so the simulated netlists evaluate none.
     - LVS of gusq_core and gusq_buf; the extraction holds no shorted
       transistor.
   * - R27
     - drawn_core put 8 fF on each well where gusq_analog had 20 fF.
     - Low
     - The n-well estimates are one subcircuit, gusq_nwell in
       cells/gusq.spice, used by gusq_analog, drawn_core and the
       model's device deck.
     - Row drawn_quadrature; a pytest case checks that the device deck
       uses it.
   * - R28
     - The model's tuning curve was three points joined by lines; no
       KVCO; mid tune never checked against transistors.
     - Medium
     - Code 0 driven every 0.1 V (a Vtune staircase between two
       drives), a monotone (PCHIP) curve, KVCO per code at every
       corner; agree drives mid tune too.
     - Row model_agreement_mid; the model bench's kvco figures; the
       staircase's residual is listed (model_staircase).
   * - R29
     - No pushing or 1/f^3 corner.
     - Medium
     - The push bench (a 50 mV supply step while running, tt) and the
       model's pushing through the tanks' common level; a 1/f^3 corner
       from the level's low-frequency .noise scaled by that pushing.
     - Stretch row pushing; the model's level path reads 2.8 times the
       transistors' figure (listed, model_pushing).
   * - R30
     - The model's settled swing was never held against transistors,
       and every drive ran at 5.5 GHz.
     - Medium
     - A second pass drives code 0 at 0.2 V and code 7 at 1.0 V at
       their own frequency and swing: within 0.21 dB of the core
       bench at tt and ss_hot, where the first pass was 0.26 to
       0.83 dB low (design failures).
     - The model bench's amplitude figures; the other settings keep
       the first pass (listed, model_second_pass).
   * - R31
     - The claim that the balanced-bias noise leans high is not shown;
       the coupling's noise penalty is uncited.
     - Low
     - The pair's noise weighted over 16 phases of the driven cycle by
       its impulse sensitivity reads 1.1 to 1.3 times the balanced
       figure, so the claim was wrong and is dropped; the weight is
       applied. The coupling's penalty (1 + m^2)^2 is derived in
       gusq/model.py, m and its phase printed.
     - Row phase_noise; the stretch row is now missed at tt
       (listed).
   * - R32
     - CI took about 13,000 CPU-seconds, more than a 2-core machine
       finishes in 120 minutes.
     - High
     - A time-step study per bench (design failures, 'Time step: gear
       at 2 ps neither cheap nor converged'): trapezoidal integration
       where no clock edge runs, at the largest step within 2 % of
       each row's margin and 0.05 degrees of phase; wake ending 86 ns
       after enable, at trapezoidal 4 ps once held against gear at 1 ps;
       sleep's step limit 200 ps. Devices that no row needs as devices
       taken out of every run: the bank's bias resistors and the buffers'
       feedback resistors in rhigh, one and three segments; no resistors
       in the bank's dummy units; the bank switch in two fingers without
       grounding devices (design failures, fourth attempt).
     - CPU-seconds of the clean-clone run, in the review status page.
   * - R33
     - The datasheet lacks KVCO, band step, pushing, drift, the VTUNE
       pin and the 1/f^3 corner; some figures are typed.
     - Medium
     - scripts/datasheet.py writes a table of those figures, each with
       its bench, the KVCO plot and the phase-noise plot with its
       1/f^3 region, and the README's headline table, from the run it
       names.
     - The datasheet and README as generated.
   * - R34
     - doc/crossings.md came from a tree with uncommitted changes.
     - Low
     - Rerun on a committed tree (commit a251c74), the drawn header's
       and bias divider's benches included.
     - Pending list.
   * - R35
     - The bank-weight fault moved to band_overlap is never caught.
     - High
     - The fault stays on model_overlap. The model's drives widened to
       0.35 and 0.80 V a node, so that the swing the fault settles at,
       1.75 V across the tank at ff_cold, lies within the model's trusted
       bracket and the overlap is judged there.
     - Faults of signoff/gusq.toml.
   * - R36
     - The budget counted savings only: drawn buffers, dummies and a
       finger-by-finger header add time.
     - High
     - One quad sample timed on each new extraction. The header is
       drawn with 80 fingers and given to the macro's configuration as
       a finger-merged netlist (scripts/merge_fingers.py, from Magic's
       extraction, every capacitor kept, matched to the schematic by
       signoff); its own configuration simulates the fingers. Dummies
       are drawn as no devices, so none is simulated.
     - CPU-seconds of the clean-clone run; quad samples timed side by
       side (design failures).
   * - R37
     - A time-step study on nominal circuits cannot show an error that
       grows with the mismatch, and gear reads frequency low by (w
       h)^2/3.
     - Medium
     - Phase benches studied on the three worst seeds against 1 ps
       runs; frequency benches against 0.5 ps runs.
     - The study's tables in the design failures page.
   * - R38
     - phase_mm's margin as one worst of 30 is a draw that each
       extraction reshuffles.
     - High
     - A project row on the same 30 samples, mean plus three sigma at
       most 4.2 degrees; signoff runs the samples once for both rows.
     - Rows phase_mm and phase_mm_spread.
   * - R39
     - Buffer enable stress, forward bias on wake-up and the loop gain
       on a resistance extraction were prints, not rows.
     - Medium
     - Rows wake_stress and wake_forward_bias on the wake runs at
       every corner (no added runs), and core_gain_rc in gusq_core's
       configuration; drawn_inrush (at most 20 mA at ff_cold) and
       drawn_drop in the header's own configuration.
     - Those rows.
   * - R43
     - On the core's extraction with resistance, the settled quadrature
       was 7.2 degrees off at ff_cold, code 0.
     - High
     - vss fed on the mirror axis; returns of I and Q equal.
     - Rows quad_rc, quad_rc_low.
   * - R52
     - With VTUNE held at RF by 10 pF, the worst of 30 mismatch samples
       read 5.87 degrees (code 3, tt).
     - Medium
     - None kept: joining the centre taps cut it to 1.93 but let the wrong
       sequence hold. Listed unmet.
     - Row phase_mm_held.
