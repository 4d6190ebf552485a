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

The table below holds the figures of the first cut, on the schematic, from
one run of `signoff run signoff/gusq.toml` on 2026-12-23. They are not the
figures of this tree: gusq_core is now drawn (layout/gusq_core.py, signed
off by signoff/gusq_core.toml with DRC clean and LVS matched), every row
marked extracted core runs on its extraction, and the buffers and the
tank were changed. The whole run on this tree has not been recorded yet;
the figures of the runs made while designing are in doc/failures.md, each
with its bench.

| row | specification | typical | worst corner | bench |
|---|---|---|---|---|
| wake: I lead at ready | 45 to 135 deg | 90.0 deg | 90.1 deg (ss_hot) | wake |
| wake: amplitude at ready | within 1 dB | 0.013 dB | 0.043 dB (ss_hot) | wake |
| wake: quadrature at ready | within 5 deg | 0.07 deg | 0.20 deg (ss_hot) | wake |
| ready after enable | 75 to 100 ns | 76.3 and 99.3 ns | 99.5 ns (ss_cold) | ready |
| lowest frequency, code 7, 1.0 V | at most 5.15 GHz | 4.98 GHz | 5.13 GHz (ff_cold) | tune |
| highest frequency, code 0, 0.2 V | at least 5.85 GHz | 6.08 GHz | 5.99 GHz (ss_hot) | tune |
| band overlap | at least 20 MHz | 66.5 MHz (least, codes 6 and 7) | typical only | bands |
| phase error, 30 mismatch samples | at most 5 deg | 12.1 deg, **missed** | typical only | quad |
| sleep current, clock running | at most 2 uA | 0.48 uA | 1.19 uA (ff_hot) | sleep |
| differential drive per phase | at least 0.8 Vpp | 2.22 Vpp | 0.63 Vpp (ss_hot), **missed** | wake |
| running power | at most 10 mW | 6.46 mW | typical only | wake |
| buffer loop phase margin | at least 60 deg | 71.2 deg | 71.2 deg (tt) | bufloop |
| buffer settled after enable | at most 50 ns | 16.9 ns | 20.7 ns (ss_hot) | bufstart |
| phase noise at 1 MHz | -105 dBc/Hz | not built yet | | model |

The project's own rows, from the same run:

| row | limit | typical | worst corner | bench |
|---|---|---|---|---|
| core loop gain at start-up | at least 1.5 | 2.94 (code 0), 2.67 (code 7) | 1.56 (ss_hot, code 7) | core |
| peak gate voltage, pair and varactors | at most 1.65 V | 1.25 V | 1.46 V (ff_cold, code 7) | core |
| I lead, launched in the wrong sequence | 45 to 135 deg | 90.0 deg | 89.7 deg (ss_hot, code 7) | sequence |
| the same at half and twice the n-well resistance | 45 to 135 deg | 90.0 deg | | sequence |
| coil Q at 5.5 GHz | 11.5 to 12.5 | 12.06 (4.44 nH) | typical only | coil |

The cores start from the header's turn-on step, before the wake bench's
kick: the bank switches' unequal source and drain junctions turn the
common-mode step into a differential one. Both kicks therefore give the
same figures.

Rows not met, and parts not built yet, are listed with their figures in
signoff/pending, which CI prints. The main curves are in doc/plots.

![wake at typical](doc/plots/wake.png)

## Use

```
make          # synthesises the sequencer to the kit's cells (build/seq/gusq_seq.spice)
make wake     # the whole macro waking at typical, its figures and doc/plots/wake.png
make test     # builds from source, runs pytest and signoff run on every configuration
```

`make test` is what CI runs (.ci/run). A whole run takes about 100
CPU-minutes: 15 to 19 minutes on 8 cores and 53 minutes on 2 (taskset -c 0,1).
It needs the sign-off command
`signoff` (tested, installed on the machine), ngspice 45, Yosys with
read_slang, the IHP SG13G2 kit under PDK_ROOT, and Python 3 with numpy,
scipy, matplotlib and pytest. The last line of `signoff run` is its
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is on the pending list.

## Where things are

| folder | contents |
|---|---|
| cells | one SPICE file for each block; gusq.spice holds the top and its analog part |
| rtl | the sequencer in SystemVerilog |
| benches | ngspice decks, one for each bench of the configuration |
| gusq | measurement of phases, amplitudes and device stress from saved waveforms |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest tests, their synthetic inputs and the planted faults |
| doc | design review, review status, design failures, crossings, plots |
