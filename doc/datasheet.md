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
outputs within 0.02 dB of their settled swing at RDY.

![wake](plots/wake.png)

With EN low the header and the bias divider draw no current, vcore is clamped
to VSS and the wells are held at VDD, and the outputs are low.

## Figures

All figures come from the clean-clone CI run of 2026-12-24 at commit 73d4bb5 (signoff run of both configurations). Each row names its source: transistor figures
of the core come from Magic's extraction of the drawn core (capacitance only),
simulated with the schematics of the header, bias divider and buffers and the
sequencer's netlist; model figures are estimates from the model (gusq/model.py),
whose parameters are characterised on the same extracted core at the same
corner in the same run. Phase noise is a Leeson estimate from .noise of one
pair device at its running bias, labelled as an estimate.

| row | what | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| function_tt | Whole circuit wakes, I leads Q (typical) | 45 to 135 deg | 89.7 | 89.7 (tt kick=2) | whole macro: extracted core, routed sequencer, other blocks' schematics | met |
| function | Whole circuit wakes, I leads Q (every corner) | 45 to 135 deg | 89.7 | 89.7 (tt kick=2) | whole macro: extracted core, routed sequencer, other blocks' schematics | met |
| wake_amp | Amplitude at ready against settled, worst output | at most 1 dB | 0.008792 | 0.02009 (ss_hot kick=2) | whole macro: extracted core, routed sequencer, other blocks' schematics | met |
| wake_quad | Quadrature error at ready, I leading Q, worst output | at most 5 deg | 0.358 | 0.358 (tt kick=2) | whole macro: extracted core, routed sequencer, other blocks' schematics | met |
| ready_time | Ready after enable, both enable phases | 75 to 100 ns | 99.45 | 99.73 (ss_cold) | routed sequencer netlist (transistors) | met |
| tune_low | Lowest frequency, lowest-frequency setting | at most 5.15 GHz | 4.974 | 5.076 (ff_cold) | extracted core with the other blocks' schematics | met |
| tune_high | Highest frequency, highest-frequency setting | at least 5.85 GHz | 6.122 | 6.078 (ss_hot) | extracted core with the other blocks' schematics | met |
| band_overlap | Overlap of adjacent bands, transistors | at least 20 MHz | 79.64 | 79.64 (tt code=6) | extracted core with the other blocks' schematics | met |
| model_overlap | Overlap of adjacent bands, model | at least 20 MHz | 90.03 | 69.02 (ff_hot) | model estimate, characterised on the extracted core | met |
| phase_mm | Untrimmed phase error, worst mismatch sample | at most 5 deg | 5.2 | 5.2 (tt sample 17) | extracted core with the other blocks' schematics | **missed** |
| sleep | Supply current with enable low, clock running | at most 2 uA | 0.501 | 1.296 (ff_hot) | whole macro: extracted core, routed sequencer, other blocks' schematics | met |
| drive | Differential swing per phase into the load, worst phase | at least 0.8 V | 2.298 | 1.207 (ss_hot kick=1) | whole macro: extracted core, routed sequencer, other blocks' schematics | met |
| power | Running power from the supply, settled | at most 10 mW | 6.678 | 6.678 (tt kick=1) | whole macro: extracted core, routed sequencer, other blocks' schematics | met |
| phase_noise | Phase noise at 1 MHz offset, Leeson estimate from .noise | at most -105 dBc/Hz | -111.9 | -110.4 (ss_hot) | model estimate, characterised on the extracted core | met |
| phase_noise_stretch | Phase noise at 1 MHz offset, typical (stretch) | at most -112 dBc/Hz | -111.9 | -111.9 (tt) | model estimate, characterised on the extracted core | **missed** (stretch) |
| model_agreement | Model frequency against transistors, both Vtune ends | at most 2 % | 0.401 | 0.401 (tt code=4) | model against the extracted core | met |
| buffer_stability | Phase margin of the buffer's self-bias loop | at least 60 deg | 91.59 | 79.27 (ss_cold) | buffer schematic | met |
| buffer_startup | Buffer settled after its enable | at most 50 ns | 16.36 | 17.64 (ss_hot) | buffer schematic | met |
| seq_bench | Sequencer bench failures against its model | at most 0 checks | 0 | 0 (tt) | RTL with the kit's cell models | met |
| seq_reset | Unknown outputs after reset, Icarus | at most 0 outputs | 0 | 0 (tt) | RTL with the kit's cell models | met |
| seq_route | Routing violations of the sequencer's flow | at most 0 markers | 0 | 0 (tt) | routed sequencer, flow's slow and fast corners | met |
| seq_setup | Worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 0.062 | 0.062 (tt) | routed sequencer, flow's slow and fast corners | met |
| seq_hold | Worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.1208 | 0.1208 (tt) | routed sequencer, flow's slow and fast corners | met |
| sequence | I leads Q within 40 ns when launched in the wrong sequence | 45 to 135 deg | 89.92 | 90.34 (ss_hot code=7) | extracted core with the other blocks' schematics | met |
| sequence_spread | As sequence, with half and twice the estimated n-well spreading resistance | 45 to 135 deg | 89.92 | 89.92 (tt code=7 spread=0.5) | extracted core with the other blocks' schematics | met |
| core_gain | Small-signal loop gain of each core at start-up, loaded | at least 1.5 | 2.739 | 1.643 (ss_hot code=7) | extracted core with the other blocks' schematics | met |
| core_stress | Peak gate-source and gate-drain voltage of the pair and varactors | at most 1.65 V | 1.319 | 1.507 (ff_cold code=0) | extracted core with the other blocks' schematics | met |
| core_forward_bias | Peak forward bias of a pair device's source or drain to its well | at most 0.45 V | 0.1486 | 0.2288 (ff_cold code=7) | extracted core with the other blocks' schematics | met |
| coil_q | Coil quality factor at 5.5 GHz and 27 C | 11.5 to 12.5 | 12.06 | 12.06 (tt) | coil model | met |

The drawn core alone (signoff/gusq_core.toml, with its layout checks):

| row | what | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| drawn_quadrature | Drawn core with its coils locks with I leading Q, codes 0 and 7 | 45 to 135 deg | 89.78 | 89.78 (tt code=0) | extracted core with its coils, block alone | met |

Rows not met:

- phase_mm: 5.20 deg worst of 30 samples at tt on the extracted core, 1 of 30 over 5 deg (clean-clone CI run at commit ad32cad, 30 ns runs; 5.22 deg in the 60 ns runs before); first cut 12.1 deg. A decomposition by device group named the pair devices' length draw (3.9 deg rms) and the buffers (1.7), not the fixed cap_cmim (0.5). Attempt 1, pair devices in common-centroid halves modelled finger by finger as extracted: 5.34 deg on the schematic. Attempt 2, single-stage buffers and the drawn core: 5.22 deg on the extraction. Attempt 3, coupling capacitors 90 fF instead of 60 (drawn and extracted, scratch tree): sigma of the I lead 1.75 against 1.77 deg, so not kept; its worst of 30 read 3.98 deg only because a new extraction numbers the devices anew and the same seeds fall on other devices. With sigma near 1.8 deg of I lead and each output's own buffer error, the worst of 30 lands between about 4 and 5.3 deg by the draw alone

## Curves

Frequency against Vtune for the eight codes at tt: the model's lines and the
transistor transients of the agree bench at both ends of the tune range.

![tune](plots/tune.png)

Untrimmed phase error of the 30 fixed-seed mismatch samples at tt.

![phase error](plots/phase_error.png)

Phase-noise estimate against offset, for the worst code of each corner.
The model has no flicker term, so the curve is the 1/f^2 region only.

![phase noise](plots/phase_noise.png)

## Layout

The drawn core (layout/gusq_core.py) holds both cores, their varactors,
banks and coupling networks; the coils sit outside it.

![layout](plots/gusq_core.png)
