# Lock detector: its replica track-and-hold modulated the tank at the reference rate

**Failure.** The loop bench at typ and slow (`signoff sim signoff/sspll.toml loop --corner CORNER`,
2026-12-20, the macro with the lock detector, the views of benches/views.spice) read the reference
spur at -29.46 dBc (typ; lower sideband -36.1) and -30.51 dBc (slow; lower -38.9), against the
specification's -40 dBc (-45 stretch). The CI run of commit 321187a, before the lock detector, read
-47.23 / -45.16 / -44.71 dBc at typ / slow / fast.

**Cause.** The replica track-and-hold had no dummy: its two channels' hold nodes (no capacitor;
the comparator's input gate and the junctions) hang on sp/sn through the switches while trk = 1
and are cut off while trk = 0, so the tank saw through the coupling capacitors a load that switched
at 500 MHz. The sampler, sspd, has a dummy track-and-hold for this reason. Measured on a deck of
the block alone (the real pulser and refdiv4, ideal 16 GHz sines of 0.6 V peak a side, the pin
current's in-phase and quadrature parts over each 62.5 ps carrier period from 4.5 to 8.5 ns, typ;
scratch folders):

| lockdet | tank load a side, tracking | holding | mean over the period |
|---|---|---|---|
| as it was | 7.21 fF, 161 uS | 5.37 fF, 7 uS | 6.27 fF, 83 uS |
| with the dummy (one node a side: switches of twice a channel's width, clocks swapped, two off copies from the opposite side, two comparator input gates as an nmos 3 / 0.2 um with source and drain at vdd) | 8.86 fF, 107 uS | 8.97 fF, 110 uS | 8.88 fF, 106 uS |
| dummy without the off copies | 8.14 fF, 130 uS | 8.22 fF, 104 uS | 8.14 fF, 115 uS |
| the same with one input gate's size | 8.15 fF, 130 uS | 8.15 fF, 83 uS | 8.11 fF, 105 uS |
| dummy without the gate load | 8.89 fF, 107 uS | 8.95 fF, 82 uS | 8.89 fF, 93 uS |

The typ loop deck of those runs with the lock detector taken out (its instance by a view with no
devices; the same presets, scratch folder) read -45.53 dBc (lower sideband -47.15) over the same
window of 20 cycles. A swing of 1.8 fF and 154 uS against the tank's roughly 500 fF and 2 mS a side moves its frequency
by some 0.2 % and its amplitude by a few percent within each reference period, the same every
period: a reference spur of the size read.

**Fix.** The first dummy of the table, which matches both parts (0.11 fF, 3 uS): circuits/lockdet.spice
gains it. Its cost: the mean tank load rises by 2.6 fF a side (6.27 to 8.88 fF), which lowers every
band by about 0.25 %; the loop presets are made again (benches/corners.sh,
notes/loop-presets-lockdet.md).
