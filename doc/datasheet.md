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
| EN | in | wake request; low is sleep and resets the sequencer |
| CLK | in | 40 MHz reference, running before EN rises |
| CODE2, CODE1, CODE0 | in | bank code, binary; 0 is the highest band |
| VTUNE | in | fine tune, 0.2 to 1.0 V; a higher voltage lowers the frequency |
| OIP, OQP, OIN, OQN | out | buffered phases at 0, 90, 180 and 270 degrees, each for a 30 fF load |
| RDY | out | high from the fourth rising CLK edge after EN |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| clock | 40 MHz, running before EN rises |
| load per output | 30 fF |
| coil | the macro's own lumped differential coil, 4.44 nH, Q of 12 at 5.5 GHz and 27 C, outside the drawn core |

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
settled swing within 4.2 ns at its slowest (ss_hot, code 7 at Vtune 1.0 V; 1.9 ns at tt), far inside the 75 ns before RDY; the wake bench finds the
outputs within 0.021 dB (ss_hot kick=1) of their settled swing at RDY.

![wake](plots/wake.png)

With EN low the header and the bias divider draw no current, vcore is clamped
to VSS and the wells are held at VDD, and the outputs are low.

## Figures

All figures come from the clean-clone CI run of 2026-12-24 at commit cbe31f0 (signoff run of the three configurations). Each row names its source: transistor figures
of the core and buffers come from Magic's extraction of the drawn blocks
(capacitance only), simulated with the schematics of the header and bias
divider and the sequencer's routed netlist; model figures are estimates from the model (gusq/model.py),
whose parameters are characterised on the same extracted core at the same
corner in the same run. Phase noise is a Leeson estimate from .noise of one
pair device at its running bias, labelled as an estimate.

| row | what | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| function_tt | Whole circuit wakes, I leads Q (typical) | 45 to 135 deg | 90.18 | 90.18 (tt kick=2) | whole macro: extracted core and buffers, routed sequencer, header and bias schematics | met |
| function | Whole circuit wakes, I leads Q (every corner) | 45 to 135 deg | 90.18 | 90.32 (ss_cold kick=2) | whole macro: extracted core and buffers, routed sequencer, header and bias schematics | met |
| wake_amp | Amplitude at ready against settled, worst output | at most 1 dB | 0.007418 | 0.02105 (ss_hot kick=1) | whole macro: extracted core and buffers, routed sequencer, header and bias schematics | met |
| wake_quad | Quadrature error at ready, I leading Q, worst output | at most 5 deg | 0.354 | 0.3712 (ss_cold kick=1) | whole macro: extracted core and buffers, routed sequencer, header and bias schematics | met |
| ready_time | Ready after enable, both enable phases | 75 to 100 ns | 99.45 | 99.73 (ss_cold) | routed sequencer netlist (transistors) | met |
| tune_low | Lowest frequency, lowest-frequency setting | at most 5.15 GHz | 4.964 | 5.04 (ff_cold) | extracted core and buffers with the header and bias schematics | met |
| tune_high | Highest frequency, highest-frequency setting | at least 5.85 GHz | 6.039 | 5.987 (ff_hot) | extracted core and buffers with the header and bias schematics | met |
| band_overlap | Overlap of adjacent bands, transistors | at least 20 MHz | 84.36 | 84.36 (tt code=6) | extracted core and buffers with the header and bias schematics | met |
| model_overlap | Overlap of adjacent bands, model | at least 20 MHz | 95.39 | 72.83 (ff_hot) | model estimate, characterised on the extracted core | met |
| phase_mm | Untrimmed phase error, worst mismatch sample | at most 5 deg | 3.807 | 3.807 (tt sample 25) | extracted core and buffers with the header and bias schematics | met |
| sleep | Supply current with enable low, clock running | at most 2 uA | 0.5026 | 1.299 (ff_hot) | whole macro: extracted core and buffers, routed sequencer, header and bias schematics | met |
| drive | Differential swing per phase into the load, worst phase | at least 0.8 V | 2.262 | 1.176 (ss_hot kick=2) | whole macro: extracted core and buffers, routed sequencer, header and bias schematics | met |
| power | Running power from the supply, settled | at most 10 mW | 6.675 | 6.675 (tt kick=1) | whole macro: extracted core and buffers, routed sequencer, header and bias schematics | met |
| phase_noise | Phase noise at 1 MHz offset, Leeson estimate from .noise | at most -105 dBc/Hz | -112.1 | -110.4 (ss_hot) | model estimate, characterised on the extracted core | met |
| phase_noise_stretch | Phase noise at 1 MHz offset, typical (stretch) | at most -112 dBc/Hz | -112.1 | -112.1 (tt) | model estimate, characterised on the extracted core | met (stretch) |
| model_agreement | Model frequency against transistors, both Vtune ends | at most 2 % | 0.397 | 0.397 (tt code=4) | model against the extracted core | met |
| buffer_stability | Phase margin of the buffer's self-bias loop | at least 60 deg | 91.46 | 79.44 (ss_cold) | buffer schematic, its loop opened | met |
| buffer_startup | Buffer settled after its enable | at most 50 ns | 16.73 | 18 (ss_hot) | extracted buffer | met |
| seq_bench | Sequencer bench failures against its model | at most 0 checks | 0 | 0 (tt) | RTL with the kit's cell models | met |
| seq_reset | Unknown outputs after reset, Icarus | at most 0 outputs | 0 | 0 (tt) | RTL with the kit's cell models | met |
| seq_route | Routing violations of the sequencer's flow | at most 0 markers | 0 | 0 (tt) | routed sequencer, flow's slow and fast corners | met |
| seq_setup | Worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 0.062 | 0.062 (tt) | routed sequencer, flow's slow and fast corners | met |
| seq_hold | Worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.1208 | 0.1208 (tt) | routed sequencer, flow's slow and fast corners | met |
| sequence | I leads Q within 40 ns when launched in the wrong sequence | 45 to 135 deg | 90.24 | 89.25 (ss_cold code=7) | extracted core and buffers with the header and bias schematics | met |
| sequence_spread | As sequence, with half and twice the estimated n-well spreading resistance | 45 to 135 deg | 90.24 | 90.24 (tt code=0 spread=2) | extracted core and buffers with the header and bias schematics | met |
| core_gain | Small-signal loop gain of each core at start-up, loaded | at least 1.5 | 2.702 | 1.634 (ss_hot code=7) | extracted core and buffers with the header and bias schematics | met |
| core_stress | Peak gate-source and gate-drain voltage of the pair and varactors | at most 1.65 V | 1.316 | 1.504 (ff_cold code=0) | extracted core and buffers with the header and bias schematics | met |
| core_forward_bias | Peak forward bias of a pair device's source or drain to its well | at most 0.45 V | 0.1337 | 0.2073 (ff_cold code=7) | extracted core and buffers with the header and bias schematics | met |
| phase_mm_spread | Untrimmed phase error, mean plus three sigma of the mismatch samples | at most 4.2 deg |  | 4.136 (tt, 3sigma of 30 samples) | extracted core and buffers with the header and bias schematics | met |
| wake_stress | Peak gate voltage to source and drain of the pair and varactors, and to every terminal of each buffer device, over the wake-up | at most 1.65 V | 1.376 | 1.57 (ff_cold kick=1) | whole macro: extracted core and buffers, routed sequencer, header and bias schematics | met |
| wake_forward_bias | Peak forward bias of a pair device's source or drain to its well, over the wake-up | at most 0.45 V | 0.1337 | 0.2072 (ff_cold kick=1) | whole macro: extracted core and buffers, routed sequencer, header and bias schematics | met |
| coil_q | Coil quality factor at 5.5 GHz and 27 C | 11.5 to 12.5 | 12.06 | 12.06 (tt) | coil model | met |

The drawn core alone (signoff/gusq_core.toml, with its layout checks),
extracted with wire and via resistance:

| row | what | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| drawn_quadrature | Drawn core with its coils locks with I leading Q, codes 0 and 7 | 45 to 135 deg | 87.38 | 82.17 (ff_cold code=0) | core extracted with resistance, with its coils, block alone | met |
| core_gain_rc | Small-signal loop gain of each core at start-up, loaded, on the extraction with wire and via resistance | at least 1.5 |  | 1.541 (ss_hot code=7) | core extracted with resistance, the other blocks' schematics | met |

The drawn buffer alone (signoff/gusq_buf.toml, with its layout checks):

| row | what | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| drawn_drive | Differential swing of a phase pair into 30 fF per output, from 0.33 V a side | at least 0.8 V | 1.424 | 0.8109 (ss_hot) | extracted buffers, block alone | met |

Rows not met:

- none

## Curves

Frequency against Vtune for the eight codes at tt: the model's lines and the
transistor transients of the agree bench at both ends of the tune range.

![tune](plots/tune.png)

Untrimmed phase error of the 30 fixed-seed mismatch samples at tt; a sample
whose error was still moving at the end of its run has no bar.

![phase error](plots/phase_error.png)

Phase-noise estimate against offset, for the worst code of each corner.
The model has no flicker term, so the curve is the 1/f^2 region only.

![phase noise](plots/phase_noise.png)

## Layout

The drawn core (layout/gusq_core.py) holds both cores, their varactors,
banks, coupling networks and part of vcore's decoupling; the coils sit
outside it. The buffer (layout/gusq_buf.py) is drawn once and placed four
times.

![layout](plots/gusq_core.png)

![buffer layout](plots/gusq_buf.png)
