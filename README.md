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
| EN | in | wake request; low is sleep and the sequencer's reset. Launched from a falling CLK edge, stable from 0.2 ns before to 1 ns after a rising edge |
| CLK | in | 40 MHz reference, running before EN rises |
| CODE2, CODE1, CODE0 | in | bank code, binary; 0 is the highest band |
| VTUNE | in | 0.2 to 1.0 V fine tune; a higher voltage lowers the frequency |
| OIP, OQP, OIN, OQN | out | buffered phases 0, 90, 180 and 270 degrees (I leads Q) |
| RDY | out | high from the fourth rising CLK edge after EN, straight from a flop |

## Results

Figures from one clean-clone run of `.ci/run` (`signoff run
signoff/gusq.toml`) on 2026-12-23 at commit 78ed56a; the analog circuits
and their configuration have not changed since. gusq_core is drawn
(layout/gusq_core.py) and every row marked "extracted core" below ran on
Magic's extraction of it (capacitance only); the header, bias, buffers and
sequencer are simulated from their schematics (signoff labels such a mixed
run "schematic"). The sequencer's rows come from `signoff sim
signoff/gusq.toml seqtest seqflow` on this tree, the same day.

| row | specification | typical | worst corner | netlist | bench |
|---|---|---|---|---|---|
| wake: I lead at ready | 45 to 135 deg | 89.7 deg | 89.74 deg (ss_cold) | extracted core | wake |
| wake: amplitude at ready | within 1 dB | 0.008 dB | 0.020 dB (ss_hot) | extracted core | wake |
| wake: quadrature at ready | within 5 deg | 0.32 deg | 0.33 deg (ss_hot) | extracted core | wake |
| ready after enable | 75 to 100 ns | 76.3 and 99.3 ns | 99.5 ns (ss_cold) | schematic | ready |
| lowest frequency, code 7, 1.0 V | at most 5.15 GHz | 4.97 GHz | 5.076 GHz (ff_cold) | extracted core | tune |
| highest frequency, code 0, 0.2 V | at least 5.85 GHz | 6.12 GHz | 6.078 GHz (ss_hot) | extracted core | tune |
| band overlap | at least 20 MHz | 79.6 MHz (least, codes 6 and 7) | typical only | extracted core | bands |
| phase error, 30 mismatch samples | at most 5 deg | 5.22 deg, **missed** (1 of 30 over 5) | typical only | extracted core | quad |
| sleep current, clock running | at most 2 uA | 0.50 uA | 1.27 uA (ff_hot) | schematic | sleep |
| differential drive per phase | at least 0.8 Vpp | 2.3 Vpp | 1.21 Vpp (ss_hot) | extracted core | wake |
| running power | at most 10 mW | 6.68 mW | typical only | extracted core | wake |
| buffer loop phase margin | at least 60 deg | | 79.3 deg (ss_cold) | schematic | bufloop |
| buffer settled after enable | at most 50 ns | | 17.6 ns (ss_hot) | schematic | bufstart |
| sequencer against its model | 0 failures | 0 | no corners | RTL with the kit's cell models | seqtest |
| unknown outputs after reset | 0 | 0 | no corners | RTL, Icarus | seqtest |
| sequencer routing violations | 0 | 0 | flow's slow and fast corners | routed | seqflow |
| sequencer setup and hold slack, 5 % derate | at least 0 ns | 0.062 and 0.121 ns | flow's slow and fast corners | routed | seqflow |
| phase noise at 1 MHz | -105 dBc/Hz | not built yet | | | model |

The project's own rows, from the same run:

| row | limit | worst corner | netlist | bench |
|---|---|---|---|---|
| core loop gain at start-up | at least 1.5 | 1.64 (ss_hot, code 7) | extracted core | core |
| peak gate voltage, pair and varactors | at most 1.65 V | 1.51 V (ff_cold, code 0) | extracted core | core |
| forward bias of a pair device to its well | at most 0.45 V | 0.23 V (ff_cold, code 7) | extracted core | core |
| I lead, launched in the wrong sequence | 45 to 135 deg | 90.3 deg (ss_hot, code 7) | extracted core | sequence |
| the same at half and twice the n-well resistance | 45 to 135 deg | 89.9 deg (tt) | extracted core | sequence |
| coil Q at 5.5 GHz | 11.5 to 12.5 | 12.06 (tt only) | model | coil |
| drawn core's own quadrature (block alone) | 45 to 135 deg | met at tt, ss_hot, ff_cold | extracted core | drawn_core (signoff/gusq_core.toml: SIGNOFF PASS, DRC 0, LVS matched) |

The whole circuit's gate-stress figure, buffers included, is 1.57 V at
ff_cold (wake, the same run, printed beside the rows). The sequencer's
flow counts routing, antenna, layout-rule and electrical markers; the
chip-level density rules (15 markers on a 48 um macro) are left out of the
count and printed, since the kit's fill has no active or poly shapes and
the chip's fill meets them. The phase error stays over its row after three
recorded attempts (doc/failures.md); its sample spread and the reason are
in signoff/pending. The crossings of the corners, run outside CI, are in
doc/crossings.md.

The cores start from the header's turn-on step, before the wake bench's
kick: the bank switches' unequal source and drain junctions turn the
common-mode step into a differential one. Both kicks therefore give the
same figures.

Rows not met, and parts not built yet, are listed with their figures in
signoff/pending, which CI prints. The main curves are in doc/plots.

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
  and at 0.35 and 0.70 V a node (transients), read as admittances. Code 0 is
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
pair's noise at its balanced bias overstates a switching pair's average, so
the estimate leans high; flicker noise and the tail resistor's noise are
left out. Every phase-noise figure is an estimate.

The bench `model` runs at every corner and prints the least band overlap
and the worst phase noise over the codes; `agree` holds the model's
frequency against two transistor transients (as in tune) for each code at
typical.

## Use

```
make          # synthesises the sequencer (build/seq/gusq_seq.spice) and draws the core (build/layout/gusq_core.gds)
make wake     # the whole macro waking at typical, its figures and doc/plots/wake.png
make test     # builds from source, runs pytest and signoff run on every configuration
```

`make test` is what CI runs (.ci/run). A whole run takes 40 minutes of
wall time on 8 cores (clean-clone run of 2026-12-23 at commit 5545eaa),
over the 30-minute aim (signoff/pending).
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
| layout | the drawn core, a KLayout script of the kit's PCells |
| benches | ngspice decks, one for each bench of the configuration |
| gusq | measurement of phases, amplitudes and device stress from saved waveforms |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest tests, their synthetic inputs and the planted faults |
| scripts | synthesis, netlist conversion, the crossings run, plots, the sequencer's bench |
| doc | design review, review status, design failures, crossings, plots |
