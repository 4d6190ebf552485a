# Review status

The cases of the design review stand against the current circuit as below.
Figures are from `signoff run signoff/gusq.toml` of 2026-12-23, on the
schematic, unless a scratch run is named.

| case | shown by | status |
|---|---|---|
| R1 start-up and gate stress | rows core_gain, core_stress at every corner and both code ends | met: loop gain 1.56 at worst (ss_hot, code 7), peak gate voltage 1.46 V (ff_cold, code 7) |
| R2 sequence | rows sequence (every corner, codes 0 and 7, launched in the wrong sequence) and function | met: I leads by 89.7 to 90.1 degrees; coupling lag 38 to 44 degrees at typical (bench core) |
| R3 phase measurement | tests of gusq/measure.py | met: Q at 95 degrees reads 5.0, OIN 3 degrees late reads 3.0, swapped outputs read the wrong sequence, a truncated record fails |
| R4 band overlap from large-signal tuning | row band_overlap | met at typical: 66.5 MHz least; the model's rows and the varactor bench are not built yet |
| R5 wake-up forward bias and inrush | wake prints fwd_bias_v, inrush_ma, vdd_min_v | inrush 9.0 mA and VDD at least 1.166 V at typical; forward bias 0.26 V in wake at typical, but 0.35 V at ff_cold in the core bench, over the 0.3 V budget (pending) |
| R6 ready at the ends of EN's window | row ready_time | met: 76.2 to 99.5 ns over the corners; the EN-phase sweep is not built yet |
| R7 sleep with the clock running | row sleep | met: 1.19 uA at ff_hot; the sequencer's own share is 0.69 uA there (scratch run), over its 0.6 uA budget |
| R8 ff_cold corner | every row at ff_cold | in place |
| R9 simulation cost | CI timed | a wake run takes 258 to 285 CPU-seconds, a tune run 22, a quad sample 46 (over its 30 s budget, pending); the whole CI run 96 to 118 CPU-minutes, 15 to 19 minutes on 8 cores and 53 on 2 |
| S1 n-well resistance lost on extraction | row sequence_spread (half and twice the estimate) | met on the schematic; the extracted core is not drawn yet |
| S2 mismatch error still building up | bench quad refuses a sample still moving by more than 0.2 degrees | in place; all 30 samples settled |
| S3 error figures as magnitudes | tests of gusq/measure.py | met for amp_err_db, quad_err_deg, phase_err_deg; f_err_pct comes with the model |
