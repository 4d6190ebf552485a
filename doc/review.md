# Review status

The cases of the design review stand against the current circuit as below.
Figures are from the clean-clone CI run of 2026-12-26 at commit 35d7cd1
(`signoff run` of the five configurations; every analog block on Magic's
extraction, the header's fingers merged, the sequencer on its routed
netlist), unless another run is named. gusq_bias, gusq_buf and gusq_header
ended SIGNOFF PASS; gusq and gusq_core ended SIGNOFF OPEN on the phase-error
rows listed in signoff/pending. The reasons and fixes of each case are in design_review.rst.

| case | shown by | status |
|---|---|---|
| R1 start-up and gate stress | rows core_gain, core_stress (on the sequence runs), core_gain_rc | met: loop gain 1.661 at worst (ss_hot, code 7), 1.547 on the core extracted with resistance; peak gate voltage 1.517 V (ff_cold, code 0, the turn from the wrong sequence included) |
| R2 sequence | rows sequence, sequence_spread, function | met: I leads by 89.3 to 90.6 degrees |
| R3 phase measurement | tests of gusq/measure.py | met |
| R4 band overlap from large-signal tuning | rows band_overlap, model_overlap, model_agreement; the model bench's varactor figures | met: 80.2 MHz least on transistors at typical (code 6), 63.8 MHz least of the model (ff_hot); the model within 0.32 % of the transistors at the tune ends (code 0) and 0.87 % at mid tune |
| R5 wake-up forward bias and inrush | rows core_forward_bias, wake_forward_bias, drawn_inrush | met: 0.208 V over the wake-up at worst (ff_cold) against 0.45 V, 0.231 V on the sequence runs; the drawn header's inrush 12.76 mA at ff_cold against 20 mA |
| R6 ready at the ends of EN's window | rows ready_time, seq_bench, seq_setup, seq_hold; the EN-phase sweep | met: 76.3 to 99.7 ns on the routed netlist; the sequencer's bench 0 failures; the flow's slacks 0.062 and 0.121 ns; the EN-phase sweep (doc/en_phase.md, an earlier run) puts ready within 75.8 to 99.5 ns at all 238 phases outside the window, never metastable, and one edge late only for EN 0.06 ns or less before an edge |
| R7 sleep with the clock running | row sleep, on the routed sequencer | met: 1.29 uA at ff_hot; the sequencer's own share is listed against its 0.6 uA budget (pending) |
| R8 ff_cold corner | every row at ff_cold | in place |
| R9 simulation cost | CI timed | a wake run 219 CPU-s alone (86 ns, right after the run), within its 300; a quad sample 57 CPU-s alone (35 ns; two samples took 114 CPU-s on one thread, signoff sim at tt on the drawing of commit 35d7cd1), over its 30 (pending); see R32 |
| S1 n-well resistance lost on extraction | row sequence_spread | met on the extraction: the estimate sits in gusq_analog, outside the drawn cell |
| S2 mismatch error still building up | quad refuses a sample still moving by more than 0.05 degrees over 10 ns (30 ns runs) | in place; all 30 samples settled (35 ns runs) |
| S3 error figures as magnitudes | tests of gusq/measure.py; agree | met for amp_err_db, quad_err_deg, phase_err_deg; f_err_pct is the largest absolute deviation |
| R10, R11, R18 phase error | rows phase_mm, phase_mm_spread; the decomposition | missed with VTUNE held by 10 pF: 5.66 degrees worst of 30 and 5.19 mean plus three sigma against 4.2 (through 1 kohm alone they read 4.61 and 4.11); listed unmet after three attempts (R52) |
| R12 drive | rows drive, drawn_drive | met: 1.22 Vpp at worst (ss_hot) in the macro; the drawn buffers alone from the weakest tank swing 0.83 Vpp at ss_hot |
| R13 ss_hot swing and Q | row core_gain; row phase_noise | phase noise -109.9 dBc/Hz at ss_hot, -109.5 at ff_hot and -111.2 at tt (model estimate) against -105 and the -112 stretch row (missed at tt, listed) |
| R14 extraction margin | rows tune_low, tune_high | met on the extraction: 5.052 GHz at ff_cold, 6.052 GHz at ff_hot (tune at trapezoidal 2 ps) |
| R15 estimates outside the drawn cell | lvs of gusq_core | met: LVS matched; the estimates are one subcircuit, gusq_nwell |
| R16 buffer enable stress | row wake_stress | met: 1.59 V at ff_cold |
| R17 faults once drawn | faults of the configurations | each caught: the coupling sign by sequence_spread, the missing via by lvs, ready on the third edge by seq_bench, the bank weight by model_overlap |
| R19 well capacitance on extraction | rows core_forward_bias, wake_forward_bias | met, 0.21 V over the wake-up, 0.23 V on the sequence runs |
| R20 CI time on the extraction | CI timed | KLU solver on Magic's netlist; see R32 |
| R21 housekeeping | reading | fixed |
| R22 networks beside their wells | lvs of gusq_core; rows sequence, phase_mm | met: each tap label within 2.2 um of its well's; LVS matched |
| R23 via resistance on tank paths | row core_gain_rc; the sums beside each drawn path | met: 1.547 at ss_hot and code 7 on Magic's resistance extraction, whose nets show splits of up to 1e14 ohm (design failures); every drawn path at most 4.9 ohm by the hand sums |
| R24 guard rings and substrate ties | drc, lvs of gusq_core | in place |
| R25 vcore decap in the core | reading the drawing | in place: 2 pF under the pair rows, the header keeps 2 pF |
| R26 dummies | lvs of gusq_core and gusq_buf | in place |
| R27 one n-well estimate | row drawn_quadrature; pytest | met: 89.99 to 92.21 degrees on the resistance extraction |
| R28 to R31, R33 the model and datasheet for a PLL designer | row model_agreement_mid (0.87 % at worst); stretch row pushing (110 MHz/V); the datasheet's PLL table and plots | built; the model's pushing, second pass and staircase are listed (pending) |
| R32, R36 the run's CPU budget | CI timed | 16,103 CPU-seconds and 40.2 minutes on 8 cores; one wake run alone right after took 219 CPU-s, so the run is 73.4 wake runs against the 43 of the budget (69.8 of its own wake runs, 231 CPU-s each in the run); phase_mm_held's 60 runs are about 32 of them (pending) |
| R34 crossings on a committed tree | doc/crossings.md | met: rerun at commit a251c74 with the header and bias divider; every figure within its limit at all ten crossings, the least margin the peak gate voltage at code 7, 1.611 V against 1.65 (ss devices, bcs passives, 1.32 V, -40 C) |
| R35 bank-weight fault | faults of signoff/gusq.toml | met: caught by model_overlap (-21.4 MHz at ff_cold in a scratch run of the patched tree), with the drives at 0.35 and 0.80 V a node |
| R37 time-step study on the worst seeds and against fine runs | the design failures page | done; wake held against gear at 1 ps at tt, ss_hot and ff_cold, quad on its three worst seeds and sequence at ff_cold against 1 ps |
| R38 margin on the spread | row phase_mm_spread | missed: 5.19 degrees against 4.2 with VTUNE held by 10 pF |
| R39 stress, forward bias and loop gain as rows | rows wake_stress, wake_forward_bias, core_gain_rc, drawn_inrush | met: 1.588 V, 0.208 V, 1.547; inrush 12.76 mA at ff_cold |
| R43 ground returns of I and Q | rows quad_rc, quad_rc_low (gusq_core's configuration); scripts/returns.py | met: 1.20 degrees at worst (ss_hot, code 0, Vtune 0.6 V), 0.65 at code 7; every code at three Vtune points at ss_hot and ff_cold at most 1.20 (make quad-sweep at commit c60c667); every vss return of I and Q within 0.1 %, vcore's within 0.02 % |
| R52 phase error with VTUNE held at RF | row phase_mm_held (gusq_core's configuration) | missed: 5.88 degrees worst of 30 at code 3 (sample 30), 4.47 at code 4; three attempts recorded in design failures, none kept |
