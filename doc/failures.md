# Design failures

Each entry is a failure met while designing gusq, with its cause and the
fix. Figures are from the benches named, at typical unless a corner is
given, on the schematic.

## Band far too high at first
The first tank ran at 7.0 GHz at code 4 and 9.3 GHz at code 0 (scratch
transient of the core with ideal supplies). The pair's gate capacitance at
its running bias is about a third of the full-inversion figure used in the
budget, and the bank's off state adds little. A fixed cap_cmim of 127 fF on
each tank node now sets the range, re-sized once more after the real
buffers and the larger pair came in (4.77 to 5.69 GHz with the old value,
bench tune; 4.99 to 6.08 GHz now).

## Bands that barely overlapped
A 4 um varactor gave a large-signal span of 11 fF against bank steps of
25 fF, and codes 3 and 4 overlapped by 16 MHz (scratch transients). The
swing averages the varactor's C-V step, so its working span is well under
the small-signal one. The varactor is now 14 um and the bank unit 21.7 fF;
the least overlap is 59 MHz (bench bands, code 6).

## Slow sequence choice
With 0.36 kohm in series with each well the coupling lag was 10 degrees.
Launched strongly in the wrong sequence, the core at code 7 was still at
52 degrees of I lead after 37 ns (scratch transient). The series rppd is now
1.6 kohm and the lag 44 degrees at code 0 (bench core). Launched in the wrong
sequence, both code ends now lead by 90.0 degrees over 35 to 40 ns (bench
sequence).

## Loop gain short at ss_hot
With 20 um pair devices and 0.5 kohm at the centre taps the loop gain at
ss_hot was 1.26. The pair is now 30 um and the taps 0.3 kohm: 1.56 at ss_hot
and code 7 (bench core), at 6.2 mW from the supply at typical (bench wake).

## Wells forward-biased at ff_cold
With the wells biased at 0.95 of VDD, vcore and the tank's crest stood
0.34 V above the well's trough at ff_cold. The divider is now set to 0.98 of
VDD. The well's own swing is most of what remains, and ff_cold at code 7
still reads 0.35 V against the 0.3 V budget (bench core). This is open.

## Buffer start-up at ss_cold
With 0.25 V of input the buffer's output at ss_cold swung 77 mV and never
counted as started. An inverter biased at its trip point at 1.08 V and
-40 C has little gain at 5.5 GHz. The smallest tank swing of the design is
0.39 V a side (bench core, ss_hot, code 7), so the start-up bench now drives
0.38 V, where the buffer settles in 20 ns at ss_cold. The drive row at the
slow corners is still to be shown.

## Plain resistor for the spreading estimate
The kit's Rparasitic is the natural element for an estimated resistance,
but the sign-off command does not take it as a device and refuses the
schematic. The estimate is a plain resistor with the n-well's temperature
coefficient.

## Phase error: the pair, not the capacitors
The first cut read 12.1 degrees worst of 30 mismatch samples, 12 of them
over 5 (bench quad, tt). The plan took the fixed cap_cmim for the main
source. A decomposition in a scratch copy of the quad bench, with the
kit's mismatch left on in one group of devices at a time (mm_ok=0 on all
others) over 12 fixed seeds, gave the rms of the I-lead error below.

| group left mismatched | rms of the I-lead error (deg) |
|---|---|
| pair devices | 3.91 |
| buffers | 1.72 |
| fixed cap_cmim | 0.46 |
| coupling networks | 0.45 |
| varactors | 0.43 |
| centre-tap resistors and decoupling | 0.31 |
| bank capacitors | 0.29 |
| bank switches and drivers | 0.04 |
| header and bias | 0.00 |

The sum of the variances is 4.4 degrees rms, against 5.5 for the full
30-sample run. Single deterministic offsets on one pair device (mismatch
off elsewhere) name the cause: its 2 nm length draw, the kit's sigma of
length on every instance whatever its size, moves I's lead by 1.7
degrees, while its 1.1 mV threshold draw moves it by 0.03. A shorter or
longer channel does not help, since the capacitance that a length error
moves is W x Cox x dL. Worked on these numbers, the plan's bound of R18
does not hold. Taking the fixed capacitance off cap_cmim would remove
about 1 % of the variance, so that attempt was not made.

Each pair device is now two common-centroid halves of eight 2 um fingers.
The kit gives one length draw to an instance however many fingers it
has, while the extraction of the drawn core has a device for each
finger, so the schematic now writes each finger as its own instance.
The pair's share falls by about four times. Worst of 30: 5.34 degrees,
1 over 5, I-lead sigma 2.05 (scratch run of the quad bench at tt with
the same seeds, before the tank was retuned). The buffers are the largest
share left.

Attempt 2, the single-stage buffers (below) and the drawn core: 5.22
degrees worst of 30, 1 over 5, on Magic's extraction (signoff sim of quad,
30 samples, tt, on the committed tree with the KLU solver; I-lead error
mean -0.22, sigma 1.77 degrees).

Attempt 3, a stronger coupling: 7.7 um coupling capacitors (about 90 fF
against 60), drawn, DRC clean and extracted in a scratch tree. The scan
had put its sensitivity about 8 % lower (3.66 against 4.0 degrees per fF
on core I). Over the same 30 seeds on its extraction the I-lead sigma was
1.75 degrees against 1.77, so the spread did not move and the change was
not kept. Its worst of 30 read 3.98 degrees, none over 5, but only by the
draw: a new extraction numbers its devices anew, so each seed falls on
other devices (sample 17 read 5.22 before and 2.35 after, sample 10 0.94
and 3.98). The same reshuffle moved the worst of 30 to 4.98 on a
finger-merged copy of the unchanged core. With an I-lead sigma near 1.8
degrees and each output's buffer error on top (2.2 degrees rms of the
row's figure), the worst of 30 falls between about 4 and 5.3 degrees by
the draw alone, so the row stays pending at 5.22 degrees with its three
attempts. The lever left is the pair's capacitance that a length error
moves, W x Cox x dL, which only less pair width (less loop gain, already
at 1.64 at ss_hot) or a smaller tank swing of the plan's fourth lever
would cut.

Redone on the whole drawn core and the drawn buffers (both extracted, a
device a finger), with quad at trapezoidal 3.5 ps: the kit's mismatch left
on in one group at a time over seeds 1 to 8 of the 30 (scratch copies of
the clean-clone run's sample decks at commit 5ab6034, 2026-12-24):

| group left mismatched | rms of the I-lead error (deg) | rms of the row's figure (deg) |
|---|---|---|
| pair devices | 1.38 | 1.41 |
| core resistors (coupling networks, centre taps, bank bias) | 0.74 | 0.81 |
| buffers | 0.69 | 1.20 |
| core cap_cmim | 0.60 | 0.66 |
| varactors | 0.39 | 0.46 |
| bank switches and drivers | 0.25 | 0.35 |
| header and bias divider | 0.19 | 0.29 |

The last line is near the nominal circuit's own error (0.29 degrees), so
each figure carries that much as a floor. The variances sum to 1.88
degrees rms of I lead against 1.79 for the same eight seeds with every
group on. The buffers' stage, now four fingers of their own draw each, fell
from 1.72 to 0.69 degrees of I lead; their share of the row's figure stays
larger, since each output's buffer adds its own delay error. The pair
still leads. Over the 30 samples the row reads 3.81 degrees worst, none
over 5, and mean plus three sigma 4.14 degrees against the 4.2 of the
spread row (clean-clone CI run at commit 5ab6034): both rows are met with
no change to the circuit, the spread row by 0.06 degrees. The next levers,
in the decomposition's order, are the pair's length draw (more, narrower
fingers, within the loop-gain row) and the coupling resistors' own
mismatch (wider rppd).

## Tank wiring three times the estimate
The schematic carried 12 fF of wiring on each tank node for the core. The
drawn core's extraction has 34.7 to 34.9 fF (signoff extract of
gusq_core), about 7 fF of it the TopMetal2 bus's edge to the substrate.
With the larger buffers, the whole circuit on the extracted core read
f_max 5.67 GHz at ss_hot against the 5.85 GHz row (bench tune, scratch
configuration with the layout key). The fixed capacitors went from 8.5 to
7.2 um a side (108 to 78 fF), which also widens the tuning ratio: f_max
5.96 GHz at ss_hot and f_min 5.03 GHz at ff_cold on the extraction.

## Loop gain at ss_hot with the larger buffers
The larger buffers load each tank node with about 8 kohm at ss_hot, and
on the extraction the loop gain at ss_hot and code 7 fell to 1.48 with a
differential amplitude of 0.72 V (bench core), under the 1.5 budget and
the first cut's 0.78 V. The centre-tap rppd went from 5.4 to 4.4 um long
(about 300 to 250 ohm): 1.65 and 0.84 V there, with the peak gate voltage
at 1.52 V at ff_cold and forward bias 0.29 V (bench core on the
extraction).

## Layout rules met on the way to a clean core
- EXTB.b and Sal.b: the bank unit's two straight resistor rows were 0.3 um
  apart. The resistors are now folded under each plate.
- V2.c1: the inverters' Metal2 risers ended 0.035 um past their Via2. They
  now leave a 0.05 um end cap.
- LU.a: varactor fingers lay more than 20 um from the row's one n-tap. A
  tap strip now runs along the varactor row.
- NBL.d: ntap1 draws nBuLay, and pair wells 1.9 um apart broke the 2.2 um
  rule. The pair pitch grew by 0.4 um.
- NBL.b: the two cores' vtune tap strips were 0.52 um apart across the
  axis. They are now one strip.
- TV2.c: the cmim PCell insets its TopMetal1 from the MIM. The TopVia2s are
  placed from the PCell's own top plate.
- With a b b a, the outer halves' well line was longer, 6.26 fF against
  4.52 fF on the other well of the core. Both lines now span the row with
  identical risers: 5.77 and 5.81 fF.
- LVS found the folded bias resistors open, since rppd's SegmentSpacing is
  a pitch and not a gap. The geometry now uses it as a pitch.
- Slt.c.M5: the vss Metal5 floor under the coupling networks' tracks was
  30.4 um tall, over the 30 um widest Metal5 without slits. It is now
  29.8 um.
- V3.b and V4.b: the vcore planes of the two cores met on the axis with
  their via arrays 0.1 um apart. The arrays now stop 0.3 um short of the
  axis and bare metal joins the planes.
- The cmim PCell insets its top plate to 3.78 um on the 4 and 4.5 um caps,
  room for one TopVia2 (1.1 ohm) on each bank plate and fixed cap. TopMetal1
  and TopMetal2 now cover the whole MIM, with four cuts.
- M2.e: in each pair half the sources' Metal2 bar stood 0.23 um from the
  drain band, a Metal2 line 1.9 um wide, over its 3.35 um length: eight
  places, four in each core. The kit's KLayout deck, as the sign-off runs
  it, reports none of them: it checks Metal2 against its own wide part with
  shielding on, and the same check with shielding off finds all eight. The
  bar's Metal2 now stops 0.24 um below the band.

## A square MIM where a rectangle was meant
The first drawing of the vcore decap asked the cmim primitive for 33.3 by
20 um, but the primitive draws squares: a 33.3 um MIM covered the pair row,
its Metal5 and TopMetal1 touched the tank lines' stacks, and LVS found every
tank node shorted to vss (signoff run signoff/gusq_core.toml --only
drc,lvs). layout/draw.py now has cmim_rect for a MIM of w by l, and the
decap is two plates of 31.5 by 21.1 um, 2 pF together, as much as the
header gave up.

## Crossing tracks that coupled the cores
Each coupling network now sits beside the well that it drives, so each tank
node crosses the axis to the other core. The first crossing, four bare
TopMetal1 tracks 1.64 um apart, loaded ip with 62.8 fF and qp with 63.9 fF,
in with 67.4 fF and qn with 66.4 fF, and coupled the cores by 1.5 fF more
in the same sense (ip to qp, in to qn) than in the other (signoff extract
signoff/gusq_core.toml gusq_core). A mirror cannot carry a coupling of one
sense across the axis, so the tracks' neighbours were the cause: the
adjacent parallel tracks. Every track now runs between two TopMetal1 vss
shields on a vss Metal5 floor, every route has the same lengths, and the
four crossings are two of each sense and two over each core. On the
extraction the cores' loads then differ by 0.0005 fF (ip and in against qp
and qn, with the coupling between each core's nodes counted twice) and the
net coupling of the two senses is 0.16 fF.

## Shorted dummy fingers that grew a junction
The pair halves' first dummies were fingers on the same active, gate,
source and drain on vcore. LVS dropped them, but Magic gives a device
terminal of zero recorded area the whole diffusion of its node: one dummy
of well_in carried 33.0 um2 and 333 um of vcore junction, a diode to that
well alone. The drawn core with its coils then locked with I leading by
83.8 and 85.8 degrees at codes 0 and 7 (signoff sim signoff/gusq_core.toml
drawn_core --corner tt). The pair's dummy gates now lie on the field,
0.09 um from the active and tied to vcore, so no device is drawn, and the
same bench reads 89.91 and 89.93 degrees. The varactors keep shorted dummy
fingers, since there the inflated junction joins vtune to vtune.

## Tank wiring of the drawn networks and via arrays
Carrying each tank node across, the vss shields, the wider tank lines, the
via arrays and the longer buses (the bank moved down into the old
networks' place, and a dummy unit sits at each end) raised each tank node
from 34.4 to about 73 fF on the extraction, and the bank switches' side
nodes from 3.5 to 5.2 and 5.5 fF, which raises every off unit's
capacitance. With the old fixed caps, the whole circuit read f_max
5.627 GHz at ss_hot against the 5.85 GHz row (signoff sim
signoff/gusq.toml tune --corner ss_hot). The fixed caps went from 7.2 to
4.45 um a side (78 to 30 fF): f_max 6.085 GHz at ss_hot and f_min 5.065 GHz
at ff_cold, against 6.078 and 5.076 GHz before the change.

## Buffer drive at ss_hot
The two-stage buffer gave 0.63 Vpp of differential drive at ss_hot
against the 0.8 Vpp row (first cut, bench wake). At ss_hot an inverter
driving its own size has a gain of about 0.8 at 6 GHz, so the output
stage cost more than it gave. The buffer is now one self-biased inverter
(11/5.5 um, four fingers) that drives the load itself, with its enable on
the pmos side: 1.05 Vpp at ss_hot and code 7 (scratch wake run on the
schematic core before the centre-tap change). Its tank load is 24 fF and
about 8 kohm at ss_hot, which the fixed capacitors and the centre-tap
resistor now account for.

## Buffer gate stress when enabled
With buf_on low the first stage's gate rested at VDD while the tank swung
on it through the coupling capacitor, 1.78 V across the gate at ff_cold.
In the off state the gate now follows the tank node through a small
switch, so it carries the swing at the tank's own level. The whole
circuit's stress figure covers the buffers' devices: 1.62 V at ff_cold in
a scratch wake run before the centre-tap change, which is listed in
pending until it is run again.

## Drawn buffer's drive lost to its own wiring
The first drawing of gusq_buf put the feedback rppd under the decoupling
capacitor at the far end of the cell, so out reached it over 25 um of
Metal2 with the gate's Metal1 running beside it. On Magic's extraction a
phase pair driven with 0.33 V a side gave 0.762 Vpp at ss_hot against
0.832 on the schematic and the 0.8 Vpp row (signoff sim of drawn_buf in
signoff/gusq_buf.toml, ss_hot, with and without --schematic, 2026-12-24).
Out carried 7.5 fF of wiring, the gate 12.2 fF, and 1.1 fF joined the
two. The schematic with added capacitance lost about 1.9 % of drive a
femtofarad on out and 0.7 % on the gate (scratch copies of the deck). The
resistor now lies folded across under the coupling capacitor, its out
end beside the stage and its gate end under the capacitor's own plate,
and out's route keeps clear of the gate's via stack: out 5.0 fF, gate
10.8 fF (4 fF of it the capacitor's Metal5 plate), 0.811 Vpp at ss_hot
(signoff run signoff/gusq_buf.toml).

## Layout rules met on the way to a clean buffer
- V1.b: the psrc rail's Via1 array ran into the psrc stack's own. The
  rail's array now stops short of the stack.

## Sign-off run too slow on the extraction
Once every extracted-core row ran on Magic's netlist of the drawn core, the
project's CI did not finish within its two hours: one wake run took over 20
minutes of wall time with eight runs sharing the cores. Cut to 10 ns and
run by hand at tt with no mismatch, the quad deck took 15.9 CPU-seconds on
the schematic and 121 on the extraction, over the same 5,019 time points
and 16,700 iterations. Without Magic's 2,096 coupling capacitors the
extraction took 24.5 s: the capacitors, not the 384 devices, made each
iteration five times dearer, since the default sparse solver fills in the
matrix that they couple. The fix is in the simulation, not the circuit:
ngspice's KLU solver (`klu` in the configurations' options) ran the same
deck in 34.2 s on the extraction and 13.1 s on the schematic, with the same
waveform to every printed digit (5.4377 GHz, Q 89.681 degrees behind I).

A finger-merged copy of the extraction, the plan's other remedy, was tried
and left out. Merging the bank switches' fingers saved about 14 % more
(19.3 against 22.4 s, both timed on the loaded machine) but raised the
frequency by 8 MHz, and merging the varactors' fingers raised it by 20 MHz
(0.36 %): the kit's model counts a finger's end capacitance once per
instance, so fourteen 1.1 um fingers read 2.9 fF more than one 15.4 um
device of 14 fingers at every bias (AC run of the varactor alone). Merging
the resistor segments, with each dropped net's capacitance split between
the ends, moved the I-Q phase by 0.2 degrees and saved no time under KLU.
The rows therefore run on Magic's netlist as extracted. Under a whole
run's full load the difference is larger than those hand timings: the rows
took 1,149 s on the merged copy (an earlier whole run) and 1,833 s on
Magic's netlist (clean-clone CI at commit 5545eaa), so CI stays over its
30-minute aim. With the model's two benches the rows took 2,599 s
(clean-clone CI at commit 138e018); the run is bound by CPU (about 20,500
CPU-seconds of simulation, eight runs at once), and each run takes longer
with eight beside it than alone (a wake run about 750 s against 452). On
an otherwise idle machine the whole CI run took 2,228 s, rows 1,893 s
(clean-clone CI at commit 41815ae).

Under KLU the wake bench's operating point failed at ss_cold (both kicks;
signoff run of the whole configuration): with EN low every device of the
core is off at -40 C, and KLU reported the bank's side nets singular where
the default solver's gmin stepping got through. Neither more gmin steps,
a larger gmin, pivoting, tolerances nor ngspice's pseudo-transient start
helped; 10 Gohm from every node to ground (`rshunt=1e10`) did, at all five
corners (0.1 and 1,000 Gohm did not, at ss_cold), giving the default solver's solution (VCORE 0.16 uV at ss_cold,
operating point alone). Those resistors draw at most 0.13 nA each from a
node at VDD, which only adds to the sleep figure, and are negligible
beside a tank of a few kohm.

## Sign-off run still over 30 minutes with the model's benches
With the model's two benches the clean-clone CI run took 2,122 s (commit
7e1c064: setup 43 s, rows 1,795 s, planted faults 219 s, then gusq_core
65 s), against the 30-minute aim. Where the time goes, from ngspice's
`rusage` on scratch copies of the run's decks (tt, alone):
- A quad sample on the extraction, 10 ns: 83 % of the time loading the
  matrix, that is evaluating the kit's device models, 9 % factoring it.
  Swapping the 130 rppd segments (r3_cmc, each with its thermal node) for
  plain resistors saved 17 %; the rest is PSP, 216 transistors in the
  core and those of the buffers, header and bias.
- The 2 ps step limit sets every step (5,018 points in 10 ns), each of
  3.3 Newton iterations. ngspice's default reltol (1e-3) saved 8 % of the
  iterations of the quad deck and 4 % of the time of 20 ns of wake, so
  1e-4 stays, as the kit's traps ask.
- In a wake run the routed sequencer's 176 transistors cost about two
  fifths of each iteration (1.7 ms of model evaluation an iteration,
  against 1.05 ms for the analog part alone in the quad deck).
A run's cost therefore goes with the time that it simulates, and what was
cut is simulated time that no figure reads, each checked against the
longer runs (60 ns quad and 25 ns core runs of the CI run at 7e1c064):
- quad: 30 ns instead of 60, with the settling check tightened from 0.2 to
  0.05 degrees over 10 ns. The kicks start the cores near their locked
  phases, so the error is built within 10 ns; over the 30 samples the
  20-30 ns window read at most 0.024 degrees below the 50-60 ns one
  (worst sample 5.200 against 5.224 degrees) and moved at most 0.035
  degrees from the 10-20 ns one.
- core: 20 ns instead of 25; 10-15 ns reads the swing within 0.2 % of
  20-25 ns at every corner, and stress, forward bias and coupling lag over
  10-20 ns within 1 mV, 0.2 mV and 0.3 degrees of 15-25 ns.
- sleep: 150 ns instead of 200; at ff_hot the averages over 25-125,
  50-150, 75-175 and 100-200 ns agree within 0.001 uA.
- wake: enable at 1 ns instead of 10 (the circuit sits at its sleeping
  operating point before it); every printed figure the same (tt, kick 1).
- tune, bands and agree's transients end 1.3 to 2 ns after the last
  crossing that they read at their lowest frequency; ngspice's steps do
  not depend on the end time, so the figures are the same.
- agree characterises only what its code's frequency needs (the two ends
  at both swings, the coupling and its own bank bits: 6 to 9 driven runs
  instead of 10, and no small-signal or device runs); codes 0 and 7 read
  the same figures.
- gusq_core's checks run while the sequencer is routed, and the project's
  own rows put the 40 ns sequence runs ahead of the shorter core runs.
The clean-clone CI run then took 1,812 s (commit a701af7, before the core,
sleep and ordering changes: rows 1,518 s, faults 236 s), 1,866 s (commit
ad32cad: setup 68 s, rows 1,559 s, faults 238 s), 2,099 s (commit 73d4bb5,
which only reorders the rows: rows 1,761 s, faults 259 s) and 2,405 s
(commit bb92053, which adds two pytest cases: rows 1,986 s, faults 336 s).
The same simulations ran each time, with nothing else started on the
machine, but the wake runs averaged 508, 518, 592 and 670 s and pytest
took 2.8, 3.2, 4.2 and 4.2 s: the machine's own speed moves the total by
ten minutes. Even at its fastest the run missed the aim by 12 s. What is
left is not the project's to cut
without a plan decision: the wake runs are 43 % of the rows (ten runs of
130 ns after enable, as the plan states; 120 ns would save about 50 s),
and signoff gives each of the three planted faults 8 // 3 = 2 cores, so
the bank-weight fault runs the model's five corners in three rounds of
about 80 s while four cores wait.

## The sequencer's flow and benches
- The kit's stock power grid needs a core at least 53.6 um wide
  (PDN-0185); the sequencer's core is about 30 x 26 um, so flow/pdn.tcl
  draws a TopMetal ring with Metal1 rails.
- Cells marked dont_touch are skipped by global_connect (ODB-0383) and
  lost their supplies: flow/preserve.tcl connects first, then marks the
  clock gate and the drivers.
- A dont_touch on the gated clock stops the clock-tree build (ODB-0372),
  so the tree stays; the net clk itself is kept, so that no buffer ahead
  of the gate toggles in sleep.
- `make drc` alone does not write the final SDC: the flow runs
  `finish drc`.
- Verilator refused the bench's variable delays (ZERODLY) until built with
  --no-sched-zero-delay; Icarus refuses the kit's `ifnone` edge paths
  under -gspecify, so the reset test runs without specify blocks, whose
  delays are zero in the kit's models anyway.

## The model's swing from drives below it
The model first drove each tank at 0.35 and 0.55 V a node and put the
settled swing where the conductance, extended past 0.55 V by the limiting
law G = g - k/A, reached zero. At tt that gave 1.41 V of differential
amplitude at code 0 and 77 MHz for the least band overlap (model bench, tt,
2026-12-23). The real swing lies above both drives, and the law bends
less than the pair does: with 0.35 and 0.70 V a node, which bracket the
zero, the same bench reads 1.23 V and 90 MHz. The second drive is now
0.70 V, so the swing is interpolated at every corner and code; the model
fails where the swing falls more than half their spacing outside the two
drives.

## Noise spectra in one ngspice run
A second `noise` analysis in one ngspice run puts its spectrum in a plot
whose number depends on the analyses before it (noise2 after two AC
analyses and resets, noise1 in a fresh run), so a fixed `setplot noise1`
read the wrong plot or none. Each noise analysis of the model runs in a
process of its own.

## Sequencer sleep current over its share
The routed sequencer alone, EN low and CLK running at 40 MHz, draws
0.72 uA at ff_hot against its 0.6 uA share of the sleep budget (ngspice
deck of the sequencer with the ready bench's loads, 2026-12-23): 0.16 uA
of it is the twelve cells' leakage (CLK stopped) and 0.57 uA the clock
gate's own switching, which the budget took as the whole share (the
Liberty's 18 fJ a cycle). Cause: the budget left no room for leakage;
routing added 0.03 uA (the clock-tree and repair buffers) to the
synthesised netlist's 0.70 uA. Fix: not made yet; the macro's sleep row
is met whole (1.30 uA of 2 at ff_hot), so the share is to be restated
from the margin, or the clock gate replaced by one whose clock input
drives fewer nodes.

## Time step: gear at 2 ps neither cheap nor converged
Every oscillator bench ran gear integration with a 2 ps step limit, and the
limit set every step. A study on the tree with the first drawn core (scratch
copies of the decks, `signoff sim` at the corners named, 2026-12-24) held
each bench against a finer run: the frequency benches against 0.5 ps, the
phase benches against 1 ps and against the 2 ps figure that signed off
before. Trapezoidal integration reads frequency low by (w h)^2/12, gear by
(w h)^2/3, so trapezoidal at 4 ps reads as gear at 2 ps.

Untrimmed phase error of quad at tt, nominal and the three worst of the 30
seeds (degrees; ngspice run alone on the saved sample decks):

| run | nominal | seed 17 | seed 7 | seed 13 | points |
|---|---|---|---|---|---|
| trapezoidal 1 ps | | 5.231 | 4.604 | 3.732 | 30,033 |
| trapezoidal 2 ps | 0.342 | 5.224 | 4.595 | 3.722 | 15,019 |
| trapezoidal 3 ps | 0.338 | 5.212 | 4.581 | 3.706 | 10,038 |
| trapezoidal 3.5 ps | | 5.203 | 4.572 | 3.692 | 8,609 |
| trapezoidal 4 ps | 0.337 | 5.195 | 4.561 | 3.682 | 7,538 |
| trapezoidal 6 ps | 0.314 | 5.065 | | | 5,287 |
| gear 2 ps (signed off) | 0.335 | 5.200 | 4.567 | 3.691 | 15,019 |
| gear 3 ps | 0.325 | 5.168 | 4.529 | 3.646 | 10,038 |
| gear 4 ps | 0.272 | not settled | not settled | not settled | |

A coarser step reads the error low, and the more so the larger the error.
Gear at 2 ps already read up to 0.042 degrees below the 1 ps runs; gear at
4 ps did not settle within the post script's 0.05 degrees. Trapezoidal at
4 ps read 0.051 low on seed 13, at 3.5 ps at most 0.040, so quad and
sequence run trapezoidal at 3.5 ps. The core bench at ff_cold, codes 0 and
7, read swing, peak gate voltage and forward bias within 2.2 mV of a 1 ps
run at that step (margin 140 mV on the gate); sequence's I lead read
within 0.01 degrees of gear at 2 ps even at trapezoidal 4 ps (tt and
ss_hot, codes 0 and 7).

Frequency, against 0.5 ps runs at tt:

| bench | figure | 0.5 ps | trap. 1.5 ps | trap. 2 ps | trap. 4 ps | gear 2 ps |
|---|---|---|---|---|---|---|
| tune | f_min_ghz | 4.9808 | 4.9800 | 4.9792 | 4.9744 | 4.9743 |
| tune | f_max_ghz | 6.1328 | 6.1315 | 6.1303 | 6.1221 | 6.1220 |
| bands, code 3 | overlap_mhz | 101.21 | | 101.26 | 101.40 | 101.43 |
| drawn_core, code 0 | f_ghz | 6.4485 | | 6.4457 | 6.4366 | 6.4363 |
| agree, code 0 | f_err_pct | 0.361 | | 0.363 | 0.370 | 0.370 |
| agree, code 4 | f_err_pct | 0.404 | | 0.404 | 0.401 | 0.401 |
| agree, code 7 | f_err_pct | 0.334 | | 0.331 | 0.323 | 0.323 |

tune_low's margin at ff_cold (74 MHz on the first drawn core) allows
1.5 MHz of error, so tune and drawn_core run trapezoidal at 1.5 ps: gear at
2 ps had read both band edges 7 to 11 MHz low, which flattered f_min. The
overlap is a difference of two frequencies that err alike, and agree's
model and transistors err alike too, so bands, agree and the model's
drives run trapezoidal at 4 ps, within 0.2 MHz and 0.011 points of the
0.5 ps runs.

Wake could not follow at first: trapezoidal integration stopped on the
clock's falling edge at ss_hot ('timestep too small' at 14.45 ns) at 4 ps,
with xmu = 0.45 too. Wake ran gear at 3 ps, which read every figure within 2 %
of its row's margin of the 2 ps run at tt and ss_hot (quadrature at ready
0.016 and 0.033 degrees lower, drive 3 mV lower, peak gate voltage 5 mV
lower). A gear 1 ps run at tt read the quadrature error at ready 0.44
degrees where gear at 2 ps read 0.36 and at 3 ps 0.34: the wake's
quadrature at ready is 0.1 degrees optimistic at this step, 2 % of its
row's margin. Wake also ends 100 ns after enable instead of 130, with the
settled window at 81 to 101 ns after ready at 76.5 ns: at tt and ss_hot
every figure but power read the same to four digits as 131 ns runs at the
same step, amplitude error within 0.0005 dB, power within 5 uW.

On a later drawing (commit a1e321c) trapezoidal at 4 ps ran all ten wake
runs through every clock edge, and on the drawing after the bank and
buffer resistors were redrawn (commit 35bb94d) it was held against gear at
1 ps, kick 1 (ngspice on copies of `signoff sim` run decks, 2026-12-25);
differences from the 1 ps run:

| figure (row's margin) | corner | gear 3 ps | trap. 4 ps | trap. 3.5 ps |
|---|---|---|---|---|
| quad_err_deg (about 4.7) | tt | +0.122 | -0.048 | +0.019 |
| | ss_hot | -0.072 | -0.017 | -0.060 |
| | ff_cold | -0.019 | -0.029 | |
| vgs_peak_v (0.059 V at ff_cold) | tt | +0.0128 | +0.0131 | +0.0111 |
| | ss_hot | -0.0088 | -0.0060 | +0.0012 |
| | ff_cold | +0.0119 | +0.0032 | |
| drive_vpp (0.42 V at ss_hot) | ss_hot | -0.0036 | +0.0004 | +0.0003 |
| fwd_bias_v | every one | within 0.0008 | within 0.0007 | within 0.0001 |
| i_lead_deg (45) | every one | within 0.12 | within 0.094 | within 0.105 |

Trapezoidal at 4 ps is closer to the 1 ps run than the gear 3 ps that had
signed off, on every figure but the peak gate voltage at tt, which it reads
13 mV high (the safe side, with 267 mV of margin there); at ff_cold, where
the stress row's margin is least, it reads 3.2 mV high. Wake now runs
trapezoidal at 4 ps: 21,600 time points against 28,700, and 29 % less CPU
time a run side by side (16 ns runs at tt, same machine, same minute).
The frequency at ready against settled (f_ready_err_ppm, a datasheet
figure that no row holds) is not resolved by any of these steps: it moved
by up to 450 ppm between them, so the datasheet gives it with that
resolution.

On the same drawing the phase benches were held once more against 1 ps
(ngspice on the decks of the clean-clone CI run at commit e333f65,
2026-12-25): quad's three worst seeds (samples 9, 27 and 3) read 0.036,
0.012 and 0.029 degrees below 1 ps at trapezoidal 4 ps, within the 0.05 of
the settle check, and sequence at ff_cold, codes 0 and 7, read the peak
gate voltage 2.6 and 0.3 mV above 1 ps, forward bias within 0.5 mV and I's
lead within 0.03 degrees. Quad and sequence now run at 4 ps. With the
margins of that run (tune_low 98 MHz at ff_cold, tune_high 202 MHz at
ff_hot), tune's reading at trapezoidal 2 ps, 1.6 and 2.5 MHz low in the
table above, is within 2 % of each, so tune runs at 2 ps.

## Resistance extraction that splits nets apart
gusq_core's own configuration extracts the core with wire and via
resistance (Magic's extresist). On the whole drawn core it writes 1,636
resistors, among them pieces of vss joined through 1.4e14 ohm, a piece of
qp through 259 kohm and of well_qn through 6.2 kohm where ip's and well_in's
largest are 5.4 kohm and 0.34 kohm (the mirror images of the same
drawing). Simulated on that netlist, the drawn core with its coils locks
with I leading by 81.6 to 93.2 degrees across the corners (row
drawn_quadrature, met), where the capacitance-only extraction of the same
GDS reads 90.0 to 90.2 (scratch configuration, tt and ff_cold, code 0).
The spread came from the drawing's ground feed, not from the extraction
(below, "Quadrature lost to the core's ground feed"). The macro's rows run
on the capacitance-only extraction.

## Whole run over its CPU budget with every drawn block
With the core made whole (dummies, decap, via arrays, networks beside their
wells) and the buffers drawn a device a finger, the analog netlist has 458
devices in the core and 29 in each buffer, against 384 and 8 before: a quad
sample costs about 1.4 times as much at the same step (ngspice alone at tt:
122 CPU-seconds at trapezoidal 3.5 ps against 86 on the earlier drawing, on
the same machine in the same hour). The step study took about 0.6 of that
back, so the clean-clone run at commit 5ab6034 used 19,982 CPU-seconds
(user and system time of `.ci/run`, 50.6 minutes on 8 cores, three
configurations at once), against the 9,000 budget. Summed over the run
folders (wall time of each run, with up to 24 runs sharing 8 cores) the
largest parts were wake 10,072 s (ten runs), drawn_core on the resistance
extraction 4,928 s (six runs), quad 3,214 s (30 samples), sequence 2,094 s,
agree 1,420 s and tune 1,039 s. drawn_core now runs 15 ns at quad's step
instead of 25 ns at 1.5 ps, and the clean-clone run at commit cbe31f0 used
17,418 CPU-seconds (40.2 minutes on 8 cores): wake 6,615 s, quad 2,719,
sequence 1,734, tune 1,036, drawn_core 1,020, agree 984, core 762, model
621 over the run folders. The budget is not met (signoff/pending). What is
left to cut is devices that no row needs as devices: the bank's bias
resistors drawn in four rppd segments each (112 instances where one
segment of a higher-sheet resistor would do), the switches and resistors
of the bank's dummy units, the buffers' shorted dummy fingers, fewer varactor fingers,
and the routed sequencer's 176 transistors, about a third of every wake
run's device evaluations.

## The model's swing from drives at 5.5 GHz
The model drove every tank at 5.5 GHz, while code 7 at 1.0 V runs near
5.0 GHz and code 0 at 0.2 V near 6.1 GHz. Held against the fundamental of
the core bench's differential swing (its saved nodes over 15 to 20 ns), the
model read low: at tt 1.228 V against 1.265 V at code 0 and 0.2 V
(-0.26 dB) and 1.092 V against 1.184 V at code 7 and 1.0 V (-0.70 dB); at
ss_hot 0.964 V against 1.030 V (-0.59 dB) and 0.745 V against 0.820 V
(-0.83 dB) (`signoff sim signoff/gusq.toml core --corner tt` and
`--corner ss_hot`, and the model bench at the same corners, branch pll on
0e44c69 with its changes, 2026-12-24). The bank's loss was read at the
wrong frequency. A second pass now drives those two settings, whole, at the
frequency and swing of the first, and moves the swing by one Newton step
to where the drive's conductance is zero: 1.286 and 1.208 V at tt (+0.14
and +0.17 dB), 1.045 and 0.801 V at ss_hot (+0.13 and -0.21 dB). The core
bench's swing_v (half the peak-to-peak) reads 1 to 2 % below the
fundamental at tt.

## Vtune staircase read early
Code 0 is driven at 0.3 to 0.9 V in one run whose Vtune steps every
0.85 ns, read over three cycles. Its ends read apart from their own 3.5 ns
drives: -0.23 fF at 0.2 V and -0.69 fF at 1.0 V of 36 and 18 fF of net
susceptance over w (model bench, tt), since Vtune settles through the 1 kohm
source in about 0.4 ns and the steepest steps lag most. The offset is taken
out linearly between the ends; the residual error of the steps between,
which goes with the local slope, is not measured.

## Pushing: the level alone reads high
With a 50 mV supply step while running, code 0 at 0.6 V, the transistors
move 101 MHz/V (`signoff sim signoff/gusq.toml push --corner tt`). The
model's pushing through the tank's common level (0.78 V of level a volt of
supply, times KVCO) reads 279 MHz/V at tt, 2.8 times higher. The level's
path is not the only one: vcore rises with the supply too and adds pair
capacitance, which pulls the frequency the other way, and the model leaves
it out. The model's figure is therefore printed as the level's part, not
as the pushing.

## The sequencer as a digital co-simulation: slower, not faster
The routed sequencer's 176 transistors are a large part of every wake
run's devices, so the wake deck was tried with the sequencer as its routed
gate-level netlist in Icarus (d_cosim, the kit's cell models without their
specify blocks, adc and dac bridges at 1 ps and 50 ps). At tt, kick 1, 101 ns,
ngspice alone: 606 s against 509 s for the transistor sequencer, because
the run took 62,699 time points (14,520 of them rejected) against 33,738.
Each iteration was cheaper (2.4 against 3.7 ms of model evaluation), but
XSPICE's event-driven instances make ngspice reject steps all along the run:
12 ns runs with native XSPICE gates in place of Icarus, with only EN
bridged and with the outputs' bridges removed all rejected the same 1,333
points where the transistor run rejected none. The wake bench keeps the
transistor sequencer.

## Dummies that were devices
The varactors' end dummies were shorted fingers and the bank's dummy units
had their switches and grounding devices, all on one net: 32 transistors in
the core and 4 in each buffer that Magic extracts and ngspice evaluates at
every step. They are now poly on the field, 0.09 um off the active (as the
pair's), and dummy units without a switch (their caps and resistors kept).
The same quad sample on the two extractions, run side by side: 83.9 s
against 97.5 s, 14 % less (ngspice alone on the saved decks, tt, seed 1,
2026-12-24). Run alone an hour apart, the two read 79.2 and 79.7 s: the
machine's own speed moves more than that, so only side-by-side timings
are compared here.

## Runs that repeated each other, and tails that no figure read
- The core rows (loop gain, stress, forward bias) ran ten 20 ns core runs
  on the same circuit, corners and codes as the ten 40 ns sequence runs.
  The sequence deck now also runs the loop-gain AC analyses
  (benches/loop_gain.inc, shared with the core bench) and its post script
  reads stress, forward bias and coupling lag over 10 to 40 ns, the turn
  from the wrong sequence included; the swing over 35 to 40 ns. At ff_cold,
  code 7: loop gain 4.65, peak gate voltage 1.511 V and forward bias
  0.230 V, where the core bench had read 1.50 and 0.21 V on the earlier
  drawing (`signoff sim signoff/gusq.toml sequence --corner ff_cold --at
  code=7`). The core bench stays for the crossings.
- gusq_core's loop-gain row on the resistance extraction ran the core
  bench's 20 ns transient, which it does not read: benches/gain.sp runs the
  AC analyses alone (1.541 at ss_hot and code 7, as before).
- Wake ends 85 ns after enable with its settled window at 81 to 86 ns
  (figures in the deck's comment), where it ran to 101 ns.
- tune, bands and agree's transients read thirty periods from the 15th
  rising crossing instead of the 30th: tune's lowest setting reads 0.6 MHz
  above the 30th-to-60th reading at ff_cold and ff_hot (still settling,
  so the row is not flattered) and the highest within 0.1 MHz; the runs end
  at 10.5 and 10 ns instead of 14 and 12.

## Via cuts rounded off their size in the header's band
The first header drawing failed V2.a on 357 Via2 cuts of the drain band
(`signoff run signoff/gusq_header.toml --only drc,lvs`). The band's via
array was centred half a grid step off the 5 nm grid, so each cut's two
edges rounded apart and some came out 0.185 or 0.195 um wide. The array's
box is now given on a 10 nm grid, which centres every cut on the grid.

## Divider resistors at the PCell's own pitch
Drawn as separate rppd instances 1.5 um apart (the pitch that the PCell
uses between its own segments), the divider failed Sal.b, EXTB.b, EXTB.c
and pSD.b between instances: each instance's SalBlock, EXTBlock and pSD
reach 0.2 um past its body, so neighbours stood 0.1 um apart. Every strip,
within an instance and between instances, is now 1.9 um from the next.

## Whole run still over its CPU budget, third attempt
With the cuts above, the header and bias divider drawn (two more
configurations), the model's new figures (+25 % a model run, +13 % an agree
run, the push bench) and quad at 35 ns, the clean-clone CI run used 16,772
CPU-seconds (commit f9c430c; 16,083 at dc66aeb with 30 ns quad runs)
against 9,000. Run-folder sums: wake 5,402 s, quad 3,316, sequence 1,592,
agree 1,514, drawn_core 1,425, model 910, tune 811, bands 469. Running
gusq's configuration on five of the eight cores instead of all of them
lengthened the run from 40 to 60 minutes and saved no CPU time, so it was
undone. Alone, the ten wake runs (366 s each) and the thirty quad samples
(about 80 s each) come to about 6,000 CPU-seconds; what is left to cut is
the number of runs that the rows ask for, which is the plan's to decide.
The next clean-clone run, of the same simulations at commit a1e321c, used
11,249 CPU-seconds in 29.1 minutes (run-folder sums: wake 3,757 s, quad
2,241, sequence 1,163): the machine's own speed moved the total by a
third within the hour, so one run's sum is not the budget's measure.

## Phase error spread on a new draw
The extraction with every block drawn renumbers the devices and so redraws
the 30 mismatch seeds: phase_mm reads 4.75 degrees (sample 19, which needed
35 ns to settle within 0.05 degrees) and the spread row 4.98 against 4.2,
where the previous draw of the same circuit read 3.81 and 4.14 (clean-clone
CI at commits f9c430c and cbe31f0). The samples' rms is about 2.0 degrees
on this draw. No device was changed, so this is the draw, not the design;
the row's margin needs the pair's share (1.38 degrees rms) cut.

The bank and buffers redrawn with fewer devices (fourth attempt on the CPU
budget, below) redraw the seeds again: phase_mm reads 3.47 degrees (sample
9) and the spread row 3.36 against 4.2 (clean-clone CI at commit d73b849),
and with the buffers' header in two fingers 4.61 and 4.11 (commit 9225a35).
The pair is unchanged, so these are draws of one design, and the spread
row's margin is 0.09 degrees on the last; the decomposition was not rerun
on these drawings.

## A planted fault that the model stops on
With bit 2 drawn with one unit, the model bench stops at ff_cold: the
settled swing, 1.751 V, lies 1 mV past the half-spacing beyond the drives'
0.70 to 1.40 V that the model trusts. model_overlap then errs there rather
than failing, and signoff counts the fault as not caught (clean-clone CI at
commit f9c430c). The drives' bracket should be widened and rerun at every
corner; listed until then.

Mended: the drives now hold each node at 0.35 and 0.80 V (0.70 and 1.60 V
across the tank), so the law is trusted from 0.25 to 2.05 V and the
normal design's widest swing, 1.62 V at ff_cold (code 0 at 1.0 V), lies
inside the drives. Under the fault the model at ff_cold reads
model_overlap -21.4 MHz (`signoff sim signoff/gusq.toml model --corner
ff_cold` on a copy of commit 35bb94d with the patch applied, 2026-12-25),
and the clean-clone CI run at commit d73b849 counts the fault caught. The
model's own figures moved with the wider bracket: model_overlap 63.7 MHz at
worst (ff_hot, was 72.1), agreement at mid tune 0.87 % (was 0.59), the
phase-noise estimate -111.2 dBc/Hz at tt (was -111.5).

## Whole run within its CPU budget, fourth attempt
Where a run's time goes was measured with ngspice's `rusage` on copies of
the clean-clone run's decks at commit a1e321c, run side by side (same
machine, same minute; a run's time alone and among eight differs by a
third, so only runs made together are compared):
- the device models' load is 84 % of a wake run's analysis time; the
  solver's factor and solve take 10 %;
- the routed sequencer's 176 transistors are 35 % of a wake run (the same
  16 ns with pwr_on and buf_on driven by sources, for the count only);
- the kit's rppd is an r3_cmc model with its own thermal node: 178 of them
  as plain resistors cut a wake run by 19 %, and 162 of the core's 216
  devices besides transistors were rppd segments, 144 of them the bank's
  bias resistors in four segments each and the dummy units' resistors;
- in a 12 ns quad run, leaving out the bank's 28 grounding devices cut
  10 %, and the switches in half as many fingers 9 %.

Changed, none easing a check:
- the bank units' 10 kohm bias resistors are one rhigh segment each under
  the plate (28 devices where rppd took 112); the dummy units keep their
  caps but no resistors, which match nothing;
- the bank switch is two fingers of 2.4 um (the gate is held at dc) and has
  no grounding devices: on, its nodes sit at ground through the bias
  resistors, and the grounding devices only loaded each side; the loop
  gain on the resistance extraction read 1.542 at ss_hot and code 7
  against 1.541 before (`signoff sim signoff/gusq_core.toml gain --corner
  ss_hot`, commit 35bb94d);
- the buffers' 52 kohm feedback resistor is three rhigh segments instead of
  seven rppd;
- wake runs trapezoidal at 4 ps (time-step study above).
The core now extracts 160 transistors and 46 resistors (216 and 162
before). One wake run takes 202 CPU-seconds alone and one quad sample 52 s
alone (35 ns), against 366 and 79 s (30 ns) on the drawing before
(ngspice alone on the decks of the clean-clone runs at d73b849 and earlier).
The clean-clone CI run at commit d73b849 used 8,417 CPU-seconds (user and
system time of `.ci/run`) and 21.4 minutes on 8 cores, against 11,249 and
29.1 at a1e321c. The same simulations at commit e333f65, an hour later,
used 9,272 CPU-seconds and 24.0 minutes, over the budget with nothing
changed but the machine's hour. So the step study was carried to quad,
sequence and tune (above: 4, 4 and 2 ps), and the buffers' header went
from four fingers to two (its gate is held at dc): the clean-clone CI run
at commit 9225a35 used 7,444 CPU-seconds and 19.7 minutes, 17 % under the
budget. Summed over its run folders wake took 2,238 s, quad 1,405,
sequence 750, agree 677, model 502, the bank-weight fault 424, drawn_core
383 and coupling-sign fault 340. One wake run takes 211 CPU-seconds alone
and one quad sample 50 s alone on that drawing (ngspice on the run's decks,
two at a time). The cost left is the pair's fingers, each its own length
draw, and the sequencer, which the specification asks on transistors in
every wake run. That redrawing of the buffer renumbered the devices once
more: phase_mm reads 4.61 degrees (sample 9) and the spread row 4.11
against 4.2 at commit 9225a35, where the drawing before read 3.47 and 3.36.

## Quadrature lost to the core's ground feed
On the core's extraction with wire and via resistance, the analog part
settled with I leading Q by 82.9 degrees at ff_cold, code 0, Vtune 0.6 V
(an error of 7.16 degrees), 6.70 degrees at Vtune 1.0 V, and with I
leading by 96.3 degrees at ss_hot (6.34) (`signoff sim
signoff/gusq_core.toml settled` on the drawing of commit 384126e). The
capacitance-only extraction of the same GDS reads under 0.6 degrees at
every corner and code. The drawing mirrors core I onto core Q, but the
core's one vss port was a Metal4 label at the foot of core Q's spine, so
every return of core I also crossed the 74 um Metal4 bar that joined the
two spines. Solved on the net of the extraction (scripts/returns.py), core
I's centre-tap decap returned through 3.37 ohm and core Q's through 1.03,
the tails' ends through 17.3 and 15.6 and the bank switches' bulks through
7.2 and 6.3. With the weak back-gate coupling, that offset between the
cores is worth degrees. With only vss's wire resistors shorted in copies
of the same run netlists, code 0 at Vtune 0.6 V read 0.53 degrees at
ff_cold and 1.19 at ss_hot, so the cause holds at both corners, where the
error has opposite signs.

No row saw it. The macro's wake, quad and sequence rows run on the
capacitance-only extraction, and the core's own row drawn_quadrature
accepts 45 to 135 degrees (it read 82.03 at ff_cold, code 0). The VTUNE
feed hid part of it as well: through 1 kohm alone, as the quad bench feeds
the pin, the same case read 3.37 degrees, because the shared VTUNE node
swings at the tanks' second harmonic and couples the cores' common levels.
A loop filter holds the pin at RF, so the new rows quad_rc and quad_rc_low
(gusq_core's configuration, ss_hot and ff_cold, codes 0 and 7) feed it
through 1 kohm with 10 pF on the pin. At ss_hot, code 7, the error swings
through zero before it settles with a time constant of about 4 ns, so its
25-35 ns window still moved 0.10 degrees from the 10 ns before; the bench
reads its last 5 ns against the 5 ns before instead, which at 35 ns reads
within 0.006 degrees of a 45 ns run's last 10 ns.

Fix: vss is fed on the axis. A 5.7 um Metal4 and Metal5 bar under both
cores joins the spines' ends and carries the centre-tap decaps' bottom
plates along its upper edge, and the vss port sits on it at the axis.
vcore's port moved 1 um onto the axis, where the cores' planes meet. From
the ports, the centre-tap decaps now return through 0.10 ohm, the fixed
caps through 3.0, the bank switches' bulks through 6.1 to 6.3 and the
tails' ends through 15.5 (their own Metal1 rails), I and Q within 0.1 %;
every pair source is 4.7 to 5.3 ohm from vcore's port, I and Q within
0.02 %. VTUNE's port was tried on the axis too: the varactors' returns
rose from 0.75 to 0.84 ohm and differed by 4 % between the cores instead
of 2 %, so it stays 0.25 um off the axis. The capacitance-only extraction
is unchanged but for 0.13 fF more on each centre tap, with the same
devices in the same order, so the mismatch seeds are not redrawn.
At 1 ps instead of 4 the settled error moves by 0.010 degrees at ff_cold
and -0.009 at ss_hot (code 0, Vtune 0.6 V, scratch runs of the same
decks), within the 0.05 that the settle check allows.
On the mended drawing the rows read 1.20 degrees at worst (quad_rc, ss_hot,
code 0, Vtune 0.6 V) and 0.65 (quad_rc_low, ss_hot) (`signoff sim
signoff/gusq_core.toml settled`). Every code at Vtune 0.2, 0.6 and 1.0 V
at ss_hot and ff_cold (`make quad-sweep`, 48 settings on the same GDS,
each settled within the 0.05 degrees of its check) leaves I leading by
90.59 to 91.20 degrees at ss_hot and 90.38 to 90.61 at ff_cold, so the
worst is 1.20 degrees at ss_hot, code 0, Vtune 0.6 V. What is left is no
longer the ground: the same case with vss's wires shorted read 1.19.

## Whole run over its CPU budget with the settled rows
The rows quad_rc and quad_rc_low add six runs of the analog part on the
core's extraction with resistance, about 100 CPU-seconds each alone. The
clean-clone run at commit 8d88d4a used 9,557 CPU-seconds (user and system
time of `.ci/run`, 24.0 minutes on 8 cores), where one wake run had taken
195 s alone an hour before: 49 wake runs against the 43 of the budget.
Beside gusq's eight runs the core's configuration ran its settled runs two
at a time, so ten simulations shared eight cores for most of gusq's run,
and its settled runs ran 45 ns. Changed: the settled bench runs 35 ns and
reads its last 5 ns against the 5 ns before (within 0.006 degrees of the
45 ns runs' last 10 ns on all six), and the core's configuration runs after
gusq's, on every core. The clean-clone run at commit 67798e0 used 9,034
CPU-seconds and 24.8 minutes; summed over its run folders wake took 2,638
s (263.8 a run), quad 1,593, sequence 758, agree 721, the settled runs
686, model 464 and the bank-weight fault 418.

The machine's speed moved more than the change: one wake run alone took
195 CPU-seconds at 19:00 and 251 at 19:54 on the same machine, and one
settled run alone 96 and then 132. Ten copies of that settled run at once
read 107 to 121 CPU-seconds each at 19:00, and eight or four copies at
once 119 to 135 at 19:50, beside 132 alone, so sharing cores did not
measurably cost CPU time; the first reading was the machine's drift, and
the move of the core's configuration stands for the readable run times in
its folders, not for CPU. Against its own wake runs, timed under the same
load in the same run, the whole run is 34.3 wake runs (33.3 at commit
9225a35); against a wake run timed alone it is 36 to 46, over the 43 of
the budget at the faster reading. No other time-step was found for the
settled runs: at 5 ps the error at ff_cold, code 0, Vtune 0.6 V read 0.04
degrees above a 1 ps run and at 6 ps 0.13 above, where 4 ps reads 0.01
below.

The same simulations again at commit f197b58 used 9,672 CPU-seconds and
26.8 minutes (9,983 summed over the run folders), and one wake run alone
right after took 215.6 s: 44.9 wake runs, over the budget (pending).

## Phase error with VTUNE held by a loop filter
With 10 pF on the VTUNE pin, as a PLL's loop filter holds it, the phase
error over the 30 fixed seeds at tt read 5.87 degrees worst at code 3
(sample 30) and 4.47 at code 4, Vtune 0.6 V. That is the analog part with
the core on its extraction with wire and via resistance (`signoff sim
signoff/gusq_core.toml settled`, row phase_mm_held, on the drawing of
commit 1dc1be9). The quad bench with the same capacitor read 5.66 degrees
(sample 9), and mean plus three sigma 5.19 against the 4.2 of the spread
row. Through 1 kohm alone it had read 4.61 and 4.11. Without the
capacitor the varactors' shared node swings at the tanks' second harmonic,
and that couples the two cores enough to take about a fifth off the error.
The settled rows held VTUNE that way but ran without mismatch, so no row
saw it.

The kit's mismatch was left on in one group at a time over seeds 1 to 8,
code 3. These scratch copies of the settled run decks had VTUNE isolated
by 1 kohm and a 75 fF estimate of the varactors' n-well:

| group left mismatched | rms of I's lead (deg) |
|---|---|
| pair devices | 1.46 |
| buffers | 0.83 |
| bank (switches, drivers, bias rhigh, unit MIMs) | 0.51 |
| varactors | 0.40 |
| tail rppd | 0.39 |
| other core MIMs (fixed, vcore decap, tail decap) | 0.39 |
| coupling series rppd | 0.32 |
| coupling MIMs, bias rppd, header and bias divider | 0.01 or less |
| every group (the same seeds) | 1.46 |

The pair's share is its per-finger length draw. More, narrower fingers
would add a device to every step of every run on a CPU budget already
missed, and a stronger coupling capacitor had not moved the spread before
(above), so the attempts went at what holds the two cores' phases together.
None was kept:

- VTUNE isolated inside the core, with 1 kohm between the pin and the
  varactors, so that the varactors' shared node stays free at the second
  harmonic behind the filter's capacitor. The varactors' n-well was given
  its capacitance to the substrate (205 um2 and 129 um of edge, 75 fF at
  zero bias), which neither the extraction nor gusq_analog holds today.
  Over the same 30 seeds code 3 read 5.01 degrees worst (sample 30) and
  code 4 3.76, with I's lead spread at 1.93 and 1.79 degrees rms against
  2.43 and 2.14. Without the n-well estimate sample 30 read 4.69, and 2 or
  5 kohm did no better than 1. These were scratch copies of the run decks
  above. The resistor's 4kTR would also frequency-modulate the output
  through the tuning gain. Short of the row by the draw alone.
- Both coils' centre taps joined on one node, without the two 0.94 pF tap
  decaps (commit dfa4fe2, drawn, DRC and LVS clean). In quadrature the
  cores' second harmonics cancel at the joined tap, and a departure from
  quadrature meets the tails' 150 ohm there and is pulled back. The
  mismatch spread fell threefold:
  - phase_mm_held read 1.93 degrees worst at code 3 and 2.39 at code 4,
    with I's lead spread at 0.79 and 0.81 degrees rms.
  - phase_mm read 1.82, and phase_mm_spread 2.02.

  The clean-clone CI run at that commit failed the sequence selection:
  - Launched in the wrong sequence, the cores stayed with Q leading in 6 of
    the 10 sequence runs (code 7 at every corner, and ff_cold at code 0,
    -90.2 degrees) and in 2 of the 4 sequence_spread runs.
  - wake_quad read 22.9 degrees at ss_hot (kick 1).
  - core_stress read 1.77 V and wake_stress 1.84 V at ff_cold.
  - The model found a negative tank loss at ss_cold, code 0, 0.2 V.

  The second-harmonic hold favours both quadrature modes alike, and beside
  it a back-gate coupling of m = 0.054 no longer turns a wrong start. A
  start launched in the wrong sequence at tt, code 3 had turned, so the
  scratch runs before the commit had not shown it. Reverted.
- The same join with capacitance left on the joined tap, to weaken that
  hold: 1.88, 0.6 and 0.3 pF. These were scratch copies of that run's
  sequence decks at tt code 7 with spread 2, ff_cold codes 0 and 7, ss_hot
  code 7 and ss_cold code 7. With every value the wrong sequence still held
  at tt code 7 and at ff_cold, at -87 to -90 degrees. Even with the full
  1.88 pF, the join held the wrong sequence there. On the four worst
  mismatch samples it had read 4.00, 2.19, 3.34 and 2.10 degrees, where
  the unjoined core reads 5.87, 5.09, 4.14 and 3.63.

A review of the join, run on scratch copies of the same decks, found two
more faults and split the gain:
- The antiphase common-mode resonance of the joined taps moved from 15.9
  to 12.6 GHz, near the second harmonic. The tanks' second-harmonic common
  mode rose from 33 to 92 mV, and at ff_cold the gate voltage reached
  1.72 V during wake-up, before the buffers switch on.
- A DC-only tie between the decoupled taps (an ideal 100 nH) read 4.99 and
  2.87 degrees on samples 30 and 16, against 5.87 and 5.09 unjoined and
  1.16 and 1.93 joined. The larger part of the join's gain came from the
  second-harmonic hold that also held the wrong sequence.

The circuit stays as it was. phase_mm_held (5.87 degrees at code 3),
phase_mm (5.66) and phase_mm_spread (5.19) are listed in signoff/pending as
unmet. A hold on the phases that outweighs the pair's length draw without
losing the sequence needs a stronger back-gate coupling first. More pair
fingers would cost CPU time that the run does not have.

The row costs CPU time. The clean-clone run at commit f14e673 used 13,227
CPU-seconds, 32.9 minutes on 8 cores, and one wake run alone right after
took 222 s, so the run is 59.5 wake runs against the 43 of the budget. The
60 settled runs of phase_mm_held are about 5,170 CPU-seconds (86 s each,
summed over the run folders), 23 wake runs of it. It stays listed as
pending (budget_ci_cpu).
