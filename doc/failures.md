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
