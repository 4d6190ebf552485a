# gusq

gusq is a power-gated 5.5 GHz quadrature LC VCO hard macro on IHP SG13G2,
for the 5 GHz Wi-Fi radio of a duty-cycled wireless microcontroller. Its
outputs are settled in quadrature within 100 ns of enable. Two PMOS LC cores
lock in quadrature through the n-wells of their cross-coupled pairs
(back-gate coupling), with no coupling transistors and no tail current
source. Each pair device sits in its own n-well, driven from the other core
through a cap_cmim and an rppd in series and biased through an rppd. The
coupling sign and a drawn coupling lag of about 40 degrees make I lead Q.

```
 VDD ──┬────────────────────────────┬─────────────────────────────┐
       │ gusq_header (soft start)   │ gusq_bias                   │
 EN ─► gusq_seq ─pwr_on─► PMOS header ─► vcore   gated rppd divider ─► vbias
 CLK ─►   │  └─buf_on─┐  sleep: vcore ─► VSS, vbias ─► VDD            │
          └─► RDY     │                 │                             │
                      │   gusq_core     ▼  wells ◄─ rppd ◄────────────┘
 CODE[2:0], VTUNE ───────► core I: PMOS pair, varactor, 3-bit bank ── IP/IN ─┐
                      │    core Q: PMOS pair, varactor, 3-bit bank ── QP/QN ─┤
                      │    each well ◄─ rppd ◄─ cap_cmim ◄─ other core's node │
                      │    centre taps ─ rppd ─► VSS                          │
                      │    gusq_coil x2 (model, outside the core) ───────────┤
                      └──► 4 x gusq_buf (AC-coupled self-biased inverters) ◄──┘
                               └─► OIP OIN OQP OQN, 30 fF each
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| EN | in | wake request; low is sleep and the sequencer's reset. Launched from a falling CLK edge, stable from 0.2 ns before to 1 ns after a rising edge. EN must be held low until VDD is within its range. |
| CLK | in | 40 MHz reference, running before EN rises |
| CODE2, CODE1, CODE0 | in | bank code, binary; 0 is the highest band |
| VTUNE | in | 0.2 to 1.0 V fine tune; a higher voltage lowers the frequency |
| OIP, OQP, OIN, OQN | out | buffered phases 0, 90, 180 and 270 degrees (I leads Q) |
| RDY | out | high from the fourth rising CLK edge after EN, into at most 10 fF, straight from a flop |

## Results

doc/datasheet.md holds every row of the specification with its limit,
typical and worst figure, the corner of the worst and the figure's source
(extracted blocks, routed netlist or model estimate), written by
scripts/datasheet.py from one whole run, which it names, with the table
below. Every analog block is drawn (layout/gusq_core.py, gusq_buf.py,
gusq_header.py, gusq_bias.py) and every row on them runs on Magic's
extraction (capacitance only in the macro's configuration, the header's
80 fingers merged into one device by scripts/merge_fingers.py;
gusq_core's own configuration extracts resistance too); the sequencer
runs as the routed netlist of its flow (signoff labels such a mixed run
"schematic"). The wake rows run at code 4 and Vtune 0.6 V on the
capacitance-only extraction; quad_rc holds the analog part's settled
quadrature at codes 0 and 7 on the extraction with resistance, where the
two cores' ground returns must match, and phase_mm_held its untrimmed phase
error over 30 fixed-seed samples at codes 3 and 4. The mismatch rows hold
VTUNE with 10 pF on the pin, as a loop filter does.

<!-- headline: written by scripts/datasheet.py from the run it names -->
Headline rows of the clean-clone CI run of 2026-12-26 at commit 35d7cd1, written from it by scripts/datasheet.py:

| row | limit | typical | worst (where) |
|---|---|---|---|
| function_tt | 45 to 135 deg | 90.15 deg | 90.15 deg (tt kick=2) |
| wake_amp | at most 1 dB | 0.006425 dB | 0.02068 dB (ss_hot kick=1) |
| wake_quad | at most 5 deg | 0.2507 deg | 0.3334 deg (ss_hot kick=1) |
| ready_time | 75 to 100 ns | 99.45 ns | 99.73 ns (ss_cold) |
| tune_low | at most 5.15 GHz | 4.974 GHz | 5.052 GHz (ff_cold) |
| tune_high | at least 5.85 GHz | 6.109 GHz | 6.052 GHz (ff_hot) |
| band_overlap | at least 20 MHz | 80.16 MHz | 80.16 MHz (tt code=6) |
| model_overlap | at least 20 MHz | 87.08 MHz | 63.75 MHz (ff_hot) |
| model_agreement | at most 2 % | 0.318 % | 0.318 % (tt code=0) |
| model_agreement_mid | at most 2 % | 0.87 % | 0.87 % (tt code=0) |
| phase_noise | at most -105 dBc/Hz | -111.2 dBc/Hz | -109.5 dBc/Hz (ff_hot) |
| phase_mm | at most 5 deg | 5.66 deg | 5.66 deg (tt sample 9) |
| phase_mm_spread | at most 4.2 deg |  | 5.186 deg (tt, 3sigma of 30 samples) |
| sleep | at most 2 uA | 0.5022 uA | 1.286 uA (ff_hot) |
| drive | at least 0.8 V | 2.294 V | 1.223 V (ss_hot kick=1) |
| power | at most 10 mW | 6.65 mW | 6.65 mW (tt kick=1) |
| core_gain | at least 1.5 | 2.749 | 1.661 (ss_hot code=7) |
| core_stress | at most 1.65 V | 1.331 V | 1.517 V (ff_cold code=0) |
| wake_stress | at most 1.65 V | 1.383 V | 1.588 V (ff_cold kick=1) |
| wake_forward_bias | at most 0.45 V | 0.1352 V | 0.2079 V (ff_cold kick=2) |
| core_gain_rc | at least 1.5 |  | 1.547 (ss_hot code=7) |
| quad_rc | at most 5 deg |  | 1.196 deg (ss_hot set_code=0 set_vtune=0.6) |
| phase_mm_held | at most 5 deg | 5.876 deg | 5.876 deg (tt set_code=3 set_vtune=0.6 sample 30) |
| drawn_drive | at least 0.8 V | 1.473 V | 0.8338 V (ss_hot) |
| drawn_inrush | at most 20 mA |  | 12.76 mA (ff_cold) |
| drawn_drop | at most 60 mV |  | 49.71 mV (ss_hot) |
| drawn_ratio | 0.97804 to 0.98196 | 0.9804 | 0.9814 (ss_hot) |
<!-- end of headline -->
The crossings of the corners, run outside CI, are in doc/crossings.md
(from an earlier drawing, to be rerun); EN's phase against the clock in
doc/en_phase.md.

The cores start from the header's turn-on step, before the wake bench's
kick: the bank switches' unequal source and drain junctions turn the
common-mode step into a differential one. Both kicks therefore give the
same figures.

![wake at typical](doc/plots/wake.png)

## Model

gusq/model.py holds the model's relations, one function each: the
oscillation frequency from the coil's impedance, the tank's capacitance at
its running swing and the coupling current of the other core; the settled
swing where the pair's large-signal conductance cancels the tank's loss;
the start-up envelope from the kick to within 1 dB of that swing; and a
Leeson estimate of phase noise. Its parameters come from simulations at the
corner of the run (gusq/characterise.py, decks in benches/model):

- the coil's differential impedance, an AC sweep;
- the running circuit with each tank held to a sinusoid by a floating
  source, the common mode left to the circuit: at the operating point (AC)
  and at 0.35 and 0.80 V a node (transients), read as admittances. Code 0 is
  driven at each end of the tune range and at mid tune, each bank bit alone
  at mid tune, and the coupling from the two sequences' difference;
- one pair device at its running bias with its well network, for its gain
  and drain noise (the kit's rppd is checked to make 4kTR of noise), and one
  varactor, small- and large-signal.

The frequency of the coupled cores follows from B_coil(w) + w C + B_couple
= 0, which for a small coupling is the tank's resonance raised by m/2Q. The
phase noise is Leeson's, per core, with F = 1 + S_pair / 4kT G_loss from
the device's drain noise at its running bias, the tank's loss and swing at
each code, and the tank's loaded Q where the coupling makes it run; two
cores locked to each other share one phase, 3 dB below a core's. The
pair's noise is weighted over the cycle: .noise of the pair device at 16
phases of the driven waveform, each weighted by its impulse sensitivity,
reads 1.1 to 1.3 times the balanced-bias figure, and that weight is applied.
The coupling's penalty (1 + m^2)^2 is printed with m and its phase. The
1/f^3 corner is estimated from the low-frequency .noise of the tanks'
common level scaled by the model's pushing through that level; the tail
resistor's noise is left out. Every phase-noise figure is an estimate.

The bench `model` runs at every corner and prints the least band overlap
and the worst phase noise over the codes; `agree` holds the model's
frequency against three transistor transients (as in tune: both ends and
mid tune) for each code at typical.

## Use

```
make            # routes the sequencer (flow/run.sh) into build/seq/gusq_seq.spice and draws the core and the buffer (build/layout)
make wake       # the whole macro waking at typical, its figures and doc/plots/wake.png
make test       # builds from source, runs pytest and signoff run on every configuration
make datasheet RUN="..."   # doc/datasheet.md and its plots from the last make test
make crossings  # each block's shortest bench at the crossings of the corners (doc/crossings.md)
make en-sweep   # ready against EN's phase at typical (doc/en_phase.md)
make quad-sweep # the analog part's settled quadrature on the core's extraction with resistance, every code at Vtune 0.2, 0.6 and 1.0 V, ss_hot and ff_cold
```

`make test` is what CI runs (.ci/run). The clean-clone run at commit
35d7cd1 took 40.2 minutes of wall time on 8 cores and 16,103 CPU-seconds
(user and system time of .ci/run). One wake run alone right after it took
219 CPU-seconds, so the run is 73.4 wake runs against the budget of 43
(pending); the 60 mismatch runs of phase_mm_held are 32 of them.
It needs the sign-off command
`signoff` (tested, installed on the machine), ngspice 45, Yosys with
read_slang, Magic, Netgen, KLayout, Verilator, Icarus Verilog,
OpenROAD-flow-scripts under FLOW_HOME, the IHP SG13G2 kit under PDK_ROOT,
and Python 3 with numpy, scipy, matplotlib and pytest. The last line of `signoff run` is its
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is on the pending list.

## Where things are

| folder | contents |
|---|---|
| cells | one SPICE file for each block; gusq.spice holds the top and its analog part |
| rtl | the sequencer in SystemVerilog |
| tb | the sequencer's Verilator bench against its reference model, and its Icarus reset test |
| flow | the sequencer's OpenROAD flow (the kit's stock flow, slow and fast corners) |
| layout | the drawn core, buffer, header and bias divider, KLayout scripts of the kit's PCells, and the drawing primitives they share |
| benches | ngspice decks, one for each bench of the configuration; benches/model holds the circuits that the model drives |
| gusq | measurement of phases, amplitudes and device stress from saved waveforms; the model, its characterisation and its benches |
| signoff | the configurations (the macro, and each drawn block alone), the locked limits and the pending list |
| tests | pytest tests, their synthetic inputs and the planted faults |
| scripts | the routed sequencer's netlist conversion, the crossings run, the EN-phase sweep, the datasheet and its plots, the sequencer's bench, the ground returns' resistances on the core's extraction |
| doc | design review, review status, design failures, crossings, plots |
