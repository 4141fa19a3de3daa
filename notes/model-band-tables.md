# The model's band tables from the short oscillator points moved two model rows past their limits at fast

**What failed.** After the oscillator bench went to 0.8 ns points (notes/osc-short-points.md), the
bench `model`, whose 16 band tables came from that same deck, gave at fast lock_us = 4.2913
(limit 4.0) and bw_mhz = 52.266 (limit 30 to 50), against 3.5036 and 40.097 with the former 3 ns
points (pm_deg 59.14 against 61.67); typ and slow stayed inside (lock_us 3.1097 both, bw_mhz
44.519 / 31.187 against 45.108 / 31.424, jitter 0.1098 / 0.1089 ps). Runs: `signoff sim
signoff/sspll.toml model --corner C -j 1` on a clean clone of the merged tree (commit 3aadd0f plus
the corner table in sspd-char.sh), run folders runs/model-C of that clone, 1183 / 1088 s of
CPU at typ / slow on a machine carrying 3 to 5 runs; the figures of the former points are the bench's
runs on the same scripts with the former deck (build/model-C of that worktree, notes/model-bench-cost.md).

**Cause.** The short points count the sampler's hold alone. Their frequency agrees with the full
period's within 0.033 % (a few MHz), which the oscillator rows need, but their slope at fast band
12 reads 2.4 % low (573 against 587 MHz/V), past the 2 % that a table for the model may move, and
the bands sit 2 to 5 MHz lower. At fast the 487.5 MHz cold start (15.6 GHz) lies near the bottom
of band 15, the bank's last band: on the short tables its end window reads one-sided at mid-rail,
so the logic proves the band by a pull-in of the helper alone (notes/logic-end-band-cal-fail.md),
which takes the cold start to 4.29 us, and the loop ends on a band whose Kvco puts the crossover
at 52 MHz. The loop sees each band's mean frequency over whole reference periods, track and hold.

**Fix.** The model keeps points of one whole reference period: benches/params/bands.sp is the
oscillator bench's former deck (3 ns points, the 1 to 3 ns window), read by
benches/model-params.sh; the oscillator bench alone runs the short points. The model bench's
cost therefore keeps its 16 band tables at about 14 to 28 CPU-minutes a corner (the load of the
machine sets which), the largest part of its time.

**Open.** The margin this shows: a 2 to 5 MHz shift of the bands at fast moves lock_time from 3.5
to 4.3 us. A bank that reaches lower at fast (15.405 GHz at band 15, 0.25 V, against the 15.6 GHz
that 487.5 MHz asks for) would take the end band's pull-in out of the cold start.
