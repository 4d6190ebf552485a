# Review status

The cases of the design review stand against the current circuit as below.
Figures are from the clean-clone CI run of 2026-12-24 at commit {{CI2}}
(`signoff run` of the three configurations; gusq_core and gusq_buf on Magic's
extraction, the sequencer on its routed netlist, the header and bias divider
on their schematics), unless another run is named. The reasons and fixes of each
case are in design_review.rst.

| case | shown by | status |
|---|---|---|
| R1 start-up and gate stress | rows core_gain, core_stress | met: loop gain 1.64 at worst (ss_hot, code 7), peak gate voltage 1.51 V (ff_cold, code 0) |
| R2 sequence | rows sequence, sequence_spread, function | met: I leads by 89.7 to 90.3 degrees |
| R3 phase measurement | tests of gusq/measure.py | met |
| R4 band overlap from large-signal tuning | rows band_overlap, model_overlap, model_agreement; the model bench's varactor figures | met: 79.6 MHz least on transistors at typical, 69.0 MHz least of the model (ff_hot); the model within 0.40 % of the transistors; the varactor's span from 0.2 to 1.0 V at tt is 50.1 fF small-signal and 31.6 fF at the running swing (0.63 of it) |
| R5 wake-up forward bias and inrush | row core_forward_bias; wake prints fwd_bias_v | met: 0.23 V at worst (ff_cold, code 7) against 0.45 V |
| R6 ready at the ends of EN's window | rows ready_time, seq_bench, seq_setup, seq_hold; the EN-phase sweep | met: 76.3 to 99.7 ns on the routed netlist; the sequencer's bench 0 failures; the flow's slacks 0.062 and 0.121 ns; the EN-phase sweep (doc/en_phase.md) puts ready within 75.8 to 99.5 ns at all 238 phases outside the window, never metastable, and one edge late only for EN 0.06 ns or less before an edge |
| R7 sleep with the clock running | row sleep, on the routed sequencer | met: 1.30 uA at ff_hot; the sequencer's own share is listed against its 0.6 uA budget (pending) |
| R8 ff_cold corner | every row at ff_cold | in place |
| R9 simulation cost | CI timed | a quad sample (30 ns) 72 to 101 CPU-s and a wake run 508 to 670 CPU-s on the extraction in whole runs, over their budgets (pending); the clean-clone CI runs at commits a701af7, ad32cad, 73d4bb5 and bb92053 took 30.2, 31.1, 35.0 and 40.1 minutes of wall time on 8 cores, as the machine's speed varied, over the 30-minute aim (pending) |
| S1 n-well resistance lost on extraction | row sequence_spread | met on the extraction: the estimate sits in gusq_analog, outside the drawn cell |
| S2 mismatch error still building up | quad refuses a sample still moving by more than 0.05 degrees over 10 ns (30 ns runs) | in place; all 30 samples settled |
| S3 error figures as magnitudes | tests of gusq/measure.py; agree | met for amp_err_db, quad_err_deg, phase_err_deg; f_err_pct is the largest absolute deviation |
| R10, R11, R18 phase error | row phase_mm, the decomposition | missed: 5.20 degrees worst of 30 (30 ns runs; 5.22 in the 60 ns runs before), 1 over 5, after three recorded attempts (design failures) |
| R12 drive | row drive | met: 1.21 Vpp at worst (ss_hot) |
| R13 ss_hot swing and Q | row core_gain; row phase_noise | differential amplitude at ss_hot, code 7, 0.83 V (core bench), 0.74 V in the model; phase noise -110.4 dBc/Hz at ss_hot (model estimate, code 0 at 0.2 V, F 3.67 from the pair's noise at its balanced bias) against -105; by hand, with a loaded Q of 6.4, 0.9 V of differential swing and F = 1 + gamma = 2.3, -111.6 dBc/Hz |
| R14 extraction margin | rows tune_low, tune_high | met on the extraction: 5.076 GHz at ff_cold, 6.078 GHz at ss_hot |
| R15 estimates outside the drawn cell | lvs of gusq_core | met: LVS matched |
| R16 buffer enable stress | wake's stress figure, buffers included | 1.57 V at ff_cold |
| R17 faults once drawn | faults of both configurations | coupling sign caught by sequence_spread, the missing via by lvs, bank weight by model_overlap (-22.7 MHz at codes 3 and 4, tt), ready on the third edge by seq_bench |
| R19 well capacitance on extraction | row core_forward_bias | met, 0.23 V |
| R20 CI time on the extraction | CI timed | KLU solver on Magic's netlist; see R9 |
| R21 housekeeping | reading | fixed |
