Design review
=============

The plan was reviewed before any circuit existed by reviewers who had only
the specification and the plan. A second reading of the plan added three
cases (S1 to S3). Each row below is a failing case that held for the plan,
with its severity, the fix and the test or run that covers it. The status
of each against the current circuit is kept in the project's review status
page.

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
       running swing; overlap budget 55 MHz at typical.
     - Row band_overlap; the model's rows once the model exists.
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
     - Each sample runs 60 ns, and its figure is refused unless the phase
       error over the last 10 ns is within 0.2 degrees of that over the
       10 ns before.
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
