# gusq datasheet

gusq is a power-gated 5.5 GHz quadrature LC VCO hard macro on IHP SG13G2.
Two PMOS LC cores lock in quadrature through the n-wells of their
cross-coupled pairs (back-gate coupling), with no coupling transistors and no
tail current source, so I leads Q by 90 degrees. A 3-bit capacitor bank and a
varactor tune it over 5.15 to 5.85 GHz. On enable, a PMOS header powers the
cores, a sequencer clocked at 40 MHz enables the output buffers on the second
rising clock edge and raises RDY on the fourth, and the four outputs are
settled in amplitude and quadrature at RDY, 75 to 100 ns after enable.

This file is written by scripts/datasheet.py from the template
scripts/datasheet_template.md and the run named below; edit the template.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for the analog part and the sequencer |
| EN | in | wake request; low is sleep and resets the sequencer. EN must be held low until VDD is within its range. |
| CLK | in | 40 MHz reference, running before EN rises |
| CODE2, CODE1, CODE0 | in | bank code, binary; 0 is the highest band |
| VTUNE | in | fine tune, 0.2 to 1.0 V; a higher voltage lowers the frequency |
| OIP, OQP, OIN, OQN | out | buffered phases at 0, 90, 180 and 270 degrees, each for a 30 fF load |
| RDY | out | high from the fourth rising CLK edge after EN, into at most 10 fF |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| clock | 40 MHz, running before EN rises |
| load per output | 30 fF |
| coil | the macro's own lumped differential coil, 4.44 nH, Q of 12 at 5.5 GHz and 27 C, outside the drawn core; two identical coils, drawn and routed as mirror images; a mismatch between them is not covered by the phase-error figures |

The figures hold at five corners: tt (1.2 V, 27 C), ss at 1.08 V with the
slow passives at -40 and 85 C, and ff at 1.32 V with the fast passives at -40
and 85 C.

## Wake-up

EN must be launched from a falling CLK edge and must not change from 0.2 ns
before to 1 ns after a rising edge. Inside that window RDY may come one edge
late (doc/en_phase.md has the sweep). The sequence is:

| time after EN | event |
|---|---|
| 0 | header on in steps over about 5 ns; wells released from VDD |
| second rising CLK edge | buffers enabled |
| fourth rising CLK edge, 75 to 100 ns | RDY high; outputs within 1 dB of their settled swing and 5 degrees of quadrature |

The cores start from the kick of the wake bench (10 uA for 100 ps into either
core) or from noise. From that kick the model's envelope reaches 1 dB of the
settled swing within 4.4 ns at its slowest (ss_hot, code 7 at Vtune 1.0 V; 2.1 ns at tt), far inside the 75 ns before RDY; the wake bench finds the
outputs within 0.021 dB (ss_hot kick=1) of their settled swing at RDY.

![wake](plots/wake.png)

With EN low the header and the bias divider draw no current, vcore is clamped
to VSS and the wells are held at VDD, and the outputs are low.

## Figures

All figures come from the clean-clone CI run of 2026-12-26 at commit 35d7cd1. Each row names its source: transistor figures
come from Magic's extraction of the drawn core, buffers, header and bias
divider (capacitance only; the header's 80 fingers merged into one device
for the macro's benches), simulated with the sequencer's routed netlist;
model figures are estimates from the model (gusq/model.py), whose
parameters are characterised on the same extracted blocks at the same
corner in the same run. Phase noise is a Leeson estimate from .noise of one
pair device at its running bias, labelled as an estimate.

| row | what | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| function_tt | Whole circuit wakes, I leads Q (typical) | 45 to 135 deg | 90.15 | 90.15 (tt kick=2) | whole macro: every analog block extracted with capacitance only, routed sequencer; code 4, Vtune 0.6 V | met |
| function | Whole circuit wakes, I leads Q (every corner) | 45 to 135 deg | 90.15 | 90.31 (ss_hot kick=1) | whole macro: every analog block extracted with capacitance only, routed sequencer; code 4, Vtune 0.6 V | met |
| wake_amp | Amplitude at ready against settled, worst output | at most 1 dB | 0.006425 | 0.02068 (ss_hot kick=1) | whole macro: every analog block extracted with capacitance only, routed sequencer; code 4, Vtune 0.6 V | met |
| wake_quad | Quadrature error at ready, I leading Q, worst output | at most 5 deg | 0.2507 | 0.3334 (ss_hot kick=1) | whole macro: every analog block extracted with capacitance only, routed sequencer; code 4, Vtune 0.6 V | met |
| ready_time | Ready after enable, both enable phases | 75 to 100 ns | 99.45 | 99.73 (ss_cold) | routed sequencer netlist (transistors) | met |
| tune_low | Lowest frequency, lowest-frequency setting | at most 5.15 GHz | 4.974 | 5.052 (ff_cold) | every analog block extracted (the header's fingers merged) | met |
| tune_high | Highest frequency, highest-frequency setting | at least 5.85 GHz | 6.109 | 6.052 (ff_hot) | every analog block extracted (the header's fingers merged) | met |
| band_overlap | Overlap of adjacent bands, transistors | at least 20 MHz | 80.16 | 80.16 (tt code=6) | every analog block extracted (the header's fingers merged) | met |
| model_overlap | Overlap of adjacent bands, model | at least 20 MHz | 87.08 | 63.75 (ff_hot) | model estimate, characterised on the extracted core | met |
| phase_mm | Untrimmed phase error, worst mismatch sample | at most 5 deg | 5.66 | 5.66 (tt sample 9) | analog part: every analog block extracted with capacitance only; code 4, VTUNE from 0.6 V through 1 kohm with 10 pF on the pin | **missed** |
| sleep | Supply current with enable low, clock running | at most 2 uA | 0.5022 | 1.286 (ff_hot) | whole macro: every analog block extracted, routed sequencer | met |
| drive | Differential swing per phase into the load, worst phase | at least 0.8 V | 2.294 | 1.223 (ss_hot kick=1) | whole macro: every analog block extracted with capacitance only, routed sequencer; code 4, Vtune 0.6 V | met |
| power | Running power from the supply, settled | at most 10 mW | 6.65 | 6.65 (tt kick=1) | whole macro: every analog block extracted with capacitance only, routed sequencer; code 4, Vtune 0.6 V | met |
| phase_noise | Phase noise at 1 MHz offset, Leeson estimate from .noise | at most -105 dBc/Hz | -111.2 | -109.5 (ff_hot) | model estimate, characterised on the extracted core | met |
| phase_noise_stretch | Phase noise at 1 MHz offset, typical (stretch) | at most -112 dBc/Hz | -111.2 | -111.2 (tt) | model estimate, characterised on the extracted core | **missed** (stretch) |
| model_agreement | Model frequency against transistors, both Vtune ends | at most 2 % | 0.318 | 0.318 (tt code=0) | model against the extracted core | met |
| buffer_stability | Phase margin of the buffer's self-bias loop | at least 60 deg | 92.21 | 81.31 (ss_cold) | buffer schematic, its loop opened | met |
| buffer_startup | Buffer settled after its enable | at most 50 ns | 18.18 | 23.09 (ss_cold) | extracted buffer | met |
| seq_bench | Sequencer bench failures against its model | at most 0 checks | 0 | 0 (tt) | RTL with the kit's cell models | met |
| seq_reset | Unknown outputs after reset, Icarus | at most 0 outputs | 0 | 0 (tt) | RTL with the kit's cell models | met |
| seq_route | Routing violations of the sequencer's flow | at most 0 markers | 0 | 0 (tt) | routed sequencer, flow's slow and fast corners | met |
| seq_setup | Worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 0.062 | 0.062 (tt) | routed sequencer, flow's slow and fast corners | met |
| seq_hold | Worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.1208 | 0.1208 (tt) | routed sequencer, flow's slow and fast corners | met |
| sequence | I leads Q within 40 ns when launched in the wrong sequence | 45 to 135 deg | 90.34 | 89.28 (ss_cold code=7) | every analog block extracted (the header's fingers merged) | met |
| sequence_spread | As sequence, with half and twice the estimated n-well spreading resistance | 45 to 135 deg | 90.36 | 90.36 (tt code=0 spread=2) | every analog block extracted (the header's fingers merged) | met |
| core_gain | Small-signal loop gain of each core at start-up, loaded | at least 1.5 | 2.749 | 1.661 (ss_hot code=7) | every analog block extracted (the header's fingers merged) | met |
| core_stress | Peak gate-source and gate-drain voltage of the pair and varactors | at most 1.65 V | 1.331 | 1.517 (ff_cold code=0) | every analog block extracted (the header's fingers merged) | met |
| core_forward_bias | Peak forward bias of a pair device's source or drain to its well | at most 0.45 V | 0.205 | 0.2313 (ff_cold code=7) | every analog block extracted (the header's fingers merged) | met |
| phase_mm_spread | Untrimmed phase error, mean plus three sigma of the mismatch samples | at most 4.2 deg |  | 5.186 (tt, 3sigma of 30 samples) | analog part: every analog block extracted with capacitance only; code 4, VTUNE from 0.6 V through 1 kohm with 10 pF on the pin | **missed** |
| wake_stress | Peak gate voltage to source and drain of the pair and varactors, and to every terminal of each buffer device, over the wake-up | at most 1.65 V | 1.383 | 1.588 (ff_cold kick=1) | whole macro: every analog block extracted with capacitance only, routed sequencer; code 4, Vtune 0.6 V | met |
| wake_forward_bias | Peak forward bias of a pair device's source or drain to its well, over the wake-up | at most 0.45 V | 0.1352 | 0.2079 (ff_cold kick=2) | whole macro: every analog block extracted with capacitance only, routed sequencer; code 4, Vtune 0.6 V | met |
| coil_q | Coil quality factor at 5.5 GHz and 27 C | 11.5 to 12.5 | 12.06 | 12.06 (tt) | coil model | met |
| model_agreement_mid | Model frequency against transistors, mid tune | at most 2 % | 0.87 | 0.87 (tt code=0) | model against the extracted core | met |
| pushing | Frequency against supply while running, a 50 mV step, code 0 at mid tune; an upper bound, since it includes the frequency's drift after start-up | -300 to 300 MHz/V | 109.6 | 109.6 (tt) | every analog block extracted (the header's fingers merged) | met (stretch) |

The macro's wake rows above run at code 4 and Vtune 0.6 V on the
capacitance-only extraction. The drawn core's own configuration
(signoff/gusq_core.toml, with its layout checks) extracts it with wire and
via resistance and runs it alone with its coils, or in the analog part with
the other blocks' schematics and VTUNE held by 10 pF:

| row | what | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| drawn_quadrature | Drawn core with its coils locks with I leading Q, codes 0 and 7 | 45 to 135 deg | 91.02 | 92.21 (ss_hot code=0) | core extracted with resistance, with its coils, block alone | met |
| core_gain_rc | Small-signal loop gain of each core at start-up, loaded, on the extraction with wire and via resistance | at least 1.5 |  | 1.547 (ss_hot code=7) | core extracted with resistance, the other blocks' schematics | met |
| quad_rc | Quadrature error of the analog part settled, on the extraction with wire and via resistance, code 0 | at most 5 deg |  | 1.196 (ss_hot set_code=0 set_vtune=0.6) | analog part: core extracted with resistance, the other blocks' schematics; VTUNE through 1 kohm with 10 pF on the pin | met |
| quad_rc_low | As quad_rc, code 7 at the top of Vtune | at most 5 deg |  | 0.651 (ss_hot set_code=7 set_vtune=1.0) | analog part: core extracted with resistance, the other blocks' schematics; VTUNE through 1 kohm with 10 pF on the pin | met |
| phase_mm_held | Untrimmed phase error, worst mismatch sample, VTUNE held at RF by 10 pF, on the extraction with wire and via resistance | at most 5 deg | 5.876 | 5.876 (tt set_code=3 set_vtune=0.6 sample 30) | analog part: core extracted with resistance, the other blocks' schematics; VTUNE through 1 kohm with 10 pF on the pin | **missed** |

Over every code at Vtune 0.2, 0.6 and 1.0 V at ss_hot and ff_cold, the same
settled quadrature is at most 1.20 degrees off (ss_hot, code 0, Vtune
0.6 V; `make quad-sweep` at commit c60c667, outside CI).

The drawn buffer alone (signoff/gusq_buf.toml, with its layout checks):

| row | what | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| drawn_drive | Differential swing of a phase pair into 30 fF per output, from 0.33 V a side | at least 0.8 V | 1.473 | 0.8338 (ss_hot) | extracted buffers, block alone | met |

The drawn header alone, finger by finger (signoff/gusq_header.toml, with
its layout checks):

| row | what | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| drawn_turn_on | vcore within 2 % of its settled level after pwr_on rises, into the cores' 6 mA and 2 pF | at most 4 ns | 2.26 | 3.295 (ss_hot) | schematic | met |
| drawn_inrush | Peak supply current while vcore rises, the cores' 6 mA included | at most 20 mA |  | 12.76 (ff_cold) | schematic | met |
| drawn_drop | Header drop from vdd to vcore at 6 mA | at most 60 mV |  | 49.71 (ss_hot) | schematic | met |

The drawn bias divider alone (signoff/gusq_bias.toml, with its layout
checks):

| row | what | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| drawn_ratio | vbias over vdd, enabled, within 0.2 % of 0.98 | 0.97804 to 0.98196 | 0.9804 | 0.9814 (ss_hot) | schematic | met |

Rows not met:

- phase_mm: 5.66 degrees worst of the 30 samples (sample 9) with VTUNE held at RF by 10 pF on the pin, over the 5 of the row (clean-clone CI run at commit 35d7cd1); through 1 kohm alone it read 4.61. The three attempts of phase_mm_held bear on it too (design failures)
- phase_mm_spread: 5.19 degrees, mean plus three sigma of the same 30 samples, over its 4.2; the joined centre taps read 2.02 but lost the sequence selection (design failures)
- phase_mm_held: 5.88 degrees worst of 30 at code 3 (sample 30) and 4.47 at code 4, over the 5 of the row (clean-clone CI run at commit 35d7cd1). Three attempts, none kept (design failures): VTUNE isolated inside the core read 5.01 at code 3; the centre taps joined read 1.93, but the wrong sequence held in 6 of 10 sequence runs; joined with 0.3 to 1.88 pF on the tap, the wrong sequence still held

## For a PLL designer

From the clean-clone CI run of 2026-12-26 at commit 35d7cd1; each figure names its bench. The model's figures are
estimates from the model (gusq/model.py) characterised on the extracted
core at each corner; KVCO is the slope of the model's tuning curve, which
code 0 driven every 0.1 V of Vtune sets (a monotone interpolation between
the driven points) and each code's bank steps shift.

| figure | value | source |
|---|---|---|
| KVCO, code 0, at Vtune 0.2 / 0.6 / 1.0 V | -231 / -355 / -468 MHz/V at tt; -605 to -51 MHz/V at 0.6 V over the corners | model bench |
| KVCO, code 1, at Vtune 0.2 / 0.6 / 1.0 V | -200 / -327 / -447 MHz/V at tt; -556 to -47 MHz/V at 0.6 V over the corners | model bench |
| KVCO, code 2, at Vtune 0.2 / 0.6 / 1.0 V | -174 / -302 / -427 MHz/V at tt; -513 to -44 MHz/V at 0.6 V over the corners | model bench |
| KVCO, code 3, at Vtune 0.2 / 0.6 / 1.0 V | -151 / -281 / -409 MHz/V at tt; -476 to -41 MHz/V at 0.6 V over the corners | model bench |
| KVCO, code 4, at Vtune 0.2 / 0.6 / 1.0 V | -132 / -262 / -394 MHz/V at tt; -444 to -38 MHz/V at 0.6 V over the corners | model bench |
| KVCO, code 5, at Vtune 0.2 / 0.6 / 1.0 V | -115 / -245 / -378 MHz/V at tt; -414 to -36 MHz/V at 0.6 V over the corners | model bench |
| KVCO, code 6, at Vtune 0.2 / 0.6 / 1.0 V | -100 / -230 / -364 MHz/V at tt; -388 to -33 MHz/V at 0.6 V over the corners | model bench |
| KVCO, code 7, at Vtune 0.2 / 0.6 / 1.0 V | -87 / -216 / -351 MHz/V at tt; -364 to -31 MHz/V at 0.6 V over the corners | model bench |
| band step at Vtune 0.6 V, code k to k+1 | 107 to 162 MHz at tt | model bench |
| pushing, code 0 at Vtune 0.6 V | at most 110 MHz/V at tt from a 50 mV supply step, an upper bound that includes the frequency's drift after start-up (the model's tank-level path alone: 270 MHz/V) | push bench; model bench |
| drift with temperature, code 7 at 1.0 V, -40 to 85 C | -53 ppm/K (ss, 1.08 V), -10 ppm/K (ff, 1.32 V) | tune bench |
| drift with temperature, code 0 at 0.2 V, -40 to 85 C | -33 ppm/K (ss, 1.08 V), -67 ppm/K (ff, 1.32 V) | tune bench |
| VTUNE pin, code 0 at 0.6 V | 114 fF at 1 MHz; 0.12 nA leakage at tt | push bench |
| 1/f^3 corner, estimate | 466 kHz at tt; 10 (ff_cold) to 1116 kHz (ss_cold) | model bench |
| frequency at RDY against settled | -321 ppm at worst (ff hot kick 2); the step resolves it to about 450 ppm | wake bench |

![kvco](plots/kvco.png)

## Curves

Frequency against Vtune for the eight codes at tt: the model's lines and the
transistor transients of the agree bench at both ends of the tune range.

![tune](plots/tune.png)

Untrimmed phase error of the 30 fixed-seed mismatch samples at tt; a sample
whose error was still moving at the end of its run has no bar.

![phase error](plots/phase_error.png)

Phase-noise estimate against offset, for the worst code of each corner:
the 1/f^2 region from the model's Leeson estimate, and below each corner's
estimated 1/f^3 corner the same figure rising as (1 + fc/f).

![phase noise](plots/phase_noise.png)

## Layout

The drawn core (layout/gusq_core.py) holds both cores, their varactors,
banks, coupling networks and part of vcore's decoupling; the coils sit
outside it. The buffer (layout/gusq_buf.py) is drawn once and placed four
times. The header (layout/gusq_header.py) is one row of 80 fingers with its
gate resistor, clamps, enable inverter and decap; the bias divider
(layout/gusq_bias.py) interleaves its two resistors between dummies.

![layout](plots/gusq_core.png)

![buffer layout](plots/gusq_buf.png)

![header layout](plots/gusq_header.png)

![bias divider layout](plots/gusq_bias.png)
