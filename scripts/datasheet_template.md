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
settled swing within {{STARTUP}}, far inside the 75 ns before RDY; the wake bench finds the
outputs within {{WAKE_AMP}} of their settled swing at RDY.

![wake](plots/wake.png)

With EN low the header and the bias divider draw no current, vcore is clamped
to VSS and the wells are held at VDD, and the outputs are low.

## Figures

All figures come from {{RUN}}. Each row names its source: transistor figures
come from Magic's extraction of the drawn core, buffers, header and bias
divider (capacitance only; the header's 80 fingers merged into one device
for the macro's benches), simulated with the sequencer's routed netlist;
model figures are estimates from the model (gusq/model.py), whose
parameters are characterised on the same extracted blocks at the same
corner in the same run. Phase noise is a Leeson estimate from .noise of one
pair device at its running bias, labelled as an estimate.

{{TABLE}}

The macro's wake rows above run at code 4 and Vtune 0.6 V on the
capacitance-only extraction. The drawn core's own configuration
(signoff/gusq_core.toml, with its layout checks) extracts it with wire and
via resistance and runs it alone with its coils, or in the analog part with
the other blocks' schematics and VTUNE held by 10 pF:

{{CORE_TABLE}}

Over every code at Vtune 0.2, 0.6 and 1.0 V at ss_hot and ff_cold, the same
settled quadrature is at most 1.20 degrees off (ss_hot, code 0, Vtune
0.6 V; `make quad-sweep` at commit c60c667, outside CI).

The drawn buffer alone (signoff/gusq_buf.toml, with its layout checks):

{{BUF_TABLE}}

The drawn header alone, finger by finger (signoff/gusq_header.toml, with
its layout checks):

{{HEADER_TABLE}}

The drawn bias divider alone (signoff/gusq_bias.toml, with its layout
checks):

{{BIAS_TABLE}}

Rows not met:

{{MISSED}}

## For a PLL designer

From {{RUN}}; each figure names its bench. The model's figures are
estimates from the model (gusq/model.py) characterised on the extracted
core at each corner; KVCO is the slope of the model's tuning curve, which
code 0 driven every 0.1 V of Vtune sets (a monotone interpolation between
the driven points) and each code's bank steps shift.

{{PLL_TABLE}}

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
