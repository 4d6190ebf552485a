# Review status

The cases of the design review stand against the current circuit as below.
Figures are from the clean-clone run of `.ci/run` on 2026-12-23 at commit
78ed56a (gusq_core on Magic's extraction, the other blocks on their
schematics), unless another run is named. The reasons and fixes of each
case are in design_review.rst.

| case | shown by | status |
|---|---|---|
| R1 start-up and gate stress | rows core_gain, core_stress | met: loop gain 1.64 at worst (ss_hot, code 7), peak gate voltage 1.51 V (ff_cold, code 0) |
| R2 sequence | rows sequence, sequence_spread, function | met: I leads by 89.7 to 90.3 degrees |
| R3 phase measurement | tests of gusq/measure.py | met |
| R4 band overlap from large-signal tuning | row band_overlap | met at typical: 79.6 MHz least; the model's rows are not built yet |
| R5 wake-up forward bias and inrush | row core_forward_bias; wake prints fwd_bias_v | met: 0.23 V at worst (ff_cold, code 7) against 0.45 V |
| R6 ready at the ends of EN's window | rows ready_time, seq_bench, seq_setup, seq_hold | met: 76.2 to 99.5 ns; the sequencer's bench 0 failures; the flow's slacks 0.062 and 0.121 ns (signoff sim of seqtest and seqflow on the final tree); the EN-phase sweep is not built yet |
| R7 sleep with the clock running | row sleep | met: 1.27 uA at ff_hot; the sequencer's own share, 0.69 uA in a scratch run, is over its 0.6 uA budget (pending) |
| R8 ff_cold corner | every row at ff_cold | in place |
| R9 simulation cost | CI timed | a quad sample 130 CPU-s and a wake run 452 CPU-s on the extraction (signoff sim, one thread, tt), over their budgets (pending); the clean-clone CI run at commit 5545eaa took 40 minutes of wall time on 8 cores, over the 30-minute aim (pending) |
| S1 n-well resistance lost on extraction | row sequence_spread | met on the extraction: the estimate sits in gusq_analog, outside the drawn cell |
| S2 mismatch error still building up | quad refuses a sample still moving by more than 0.2 degrees | in place; all 30 samples settled |
| S3 error figures as magnitudes | tests of gusq/measure.py | met for amp_err_db, quad_err_deg, phase_err_deg; f_err_pct comes with the model |
| R10, R11, R18 phase error | row phase_mm, the decomposition | missed: 5.22 degrees worst of 30, 1 over 5, after three recorded attempts (design failures) |
| R12 drive | row drive | met: 1.21 Vpp at worst (ss_hot) |
| R13 ss_hot swing and Q | row core_gain; the model's phase noise | differential amplitude at ss_hot, code 7, 0.83 V (core bench), above the first cut's 0.78 V; phase noise not built yet |
| R14 extraction margin | rows tune_low, tune_high | met on the extraction: 5.076 GHz at ff_cold, 6.078 GHz at ss_hot |
| R15 estimates outside the drawn cell | lvs of gusq_core | met: LVS matched |
| R16 buffer enable stress | wake's stress figure, buffers included | 1.57 V at ff_cold |
| R17 faults once drawn | faults of both configurations | coupling sign caught by function_tt, the missing via by lvs, ready on the third edge by seq_bench; bank weight comes with the model |
| R19 well capacitance on extraction | row core_forward_bias | met, 0.23 V |
| R20 CI time on the extraction | CI timed | KLU solver on Magic's netlist; see R9 |
| R21 housekeeping | reading | fixed |
