# The sampler's characteristic (benches/sspd-char.sh): its header's earlier figures

The part of benches/sspd-char.sh's header that it held until commit 5554fab, cut from the header (which keeps what the script is, its counts' reasons and the figures of the CI run of commit 5554fab). Run folders are under build/ and not committed.

```
Cost (CPU time of the ngspice run, on a machine of 8 cores loaded with 10 to 16 runs): 248 /
248 / 269 s at typ / slow / fast (build/model-CORNER); two full copies took 316 s at typ and
380 s at fast (build/hm-before-typ/p2/model-params/sspd, build/hm-before-fast/sspd); the # line
of CPU and wall time gives each run's own.
Results (extracted sampler, copy B driven; runs build/model-typ, model-slow, model-fast,
spec/model/CORNER/model-params/sspd): Kpd at lock 2.623 / 1.722 / 3.789 uA/ps (bracketing pair),
2.452 / 1.660 / 3.759 uA/ps (least squares over +-5 ps), lock timing 52.405 / 41.299 / 18.235 ps,
pins 1.036 / 1.014 / 1.262 V peak differential, typ / slow / fast; the lead-in's last two cycles
differed by 1.98 / 0.04 / 0.10 % of the peak current. Against two full copies (the baseline's
runs runs/model-typ, model-slow, and build/hm-before-fast at fast): lock timing within
0.001 / 0.002 / 0.0001 ps, the table within 0.15 / 0.14 / 0.16 uA (0.56 / 0.78 / 0.50 % of the peak),
the copy-A side of it the same.
Settling: the lead-in is not quite settled after 8 cycles: at typ its cycles 6 and 7 differed by
0.66 uA, 2.6 % of the peak current, about 0.25 ps of lock timing a cycle (run
build/h2-agree/signoff-loop-typ/spec/loop/typ/agree/model-params/sspd, schematic); the script
fails above 4 %. The drawn sampler (larger coupling capacitor, its wire) settles slower: 8
cycles left its typ lead-in over the 4 % (1.21 uA between its last two cycles), so the lead-in
is now 10 cycles and the check compares its cycles 8 and 9.
```

## The Results paragraph as it stood at commit 72cbd79

Replaced in the header by the figures of the clean-clone CI run of commit 72cbd79. These are of the
drawn sampler before its own sampling-edge drivers, the pulser's gate-delay Tp and the sink mirror
at 1:1 (the same Kpd at lock to its printed digits in the clean-clone CI run of commit
de78cad); not rerun.

```
Results (extracted sampler, copy B driven; the bench model's runs in the clean-clone CI run of
commit 5554fab, spec/model/CORNER/model-params/sspd): Kpd at lock 2.338 / 1.503 / 4.056 uA/ps
(bracketing pair), 2.228 / 1.472 / 3.782 uA/ps (least squares over +-5 ps), lock timing 54.616 /
45.496 / 21.604 ps, pins 1.033 / 1.010 / 1.258 V peak differential, typ / slow / fast; cost
there 238 / 222 / 203 CPU-s (8 cores busy). History: notes/sspd-char-header-history.md.
```

## Reasons moved from the header (2026-12-22, the header cut under 80 lines)

- Copy B has no pulser and no bias block of its own since they would only repeat A's: with them
  (two full copies, run build/hm-before-typ/p2/model-params/sspd) the table at typ was the same on
  A's side, within 0.15 uA (0.56 % of the peak current) on B's, and the lock timing within
  0.001 ps, at 1.3 times the CPU time (run build/hm-exp-sspd/rep, notes/model-bench-cost.md); B's
  sspd does not load A's clocks, and its own kickback onto its clocks is not there.
- Why a walk from a settled lock, and not one timing a copy from the operating point (as the gain
  bench): the sampler's coupling and bias nodes settle over several reference cycles (time
  constant about 4 ns at typ: a copy held at one timing from the operating point crossed zero at
  44.7 ps in reference cycle 2 and 47.0 ps in cycle 3, against 50.2 ps in cycles 5-6 at 1.2 V and
  50.7-50.9 ps in the settled loop; runs build/h2-agree/sspdchar-typ-s2 and sspdchar-typ-1, the
  former sampler), and 13 to 17 copies settled for 10 cycles each cost 4 to 5 times the budget of
  5 minutes of one core. A walk has a memory of its own: walks of 2.5 ps a cycle from the operating
  point crossed zero at 52.6 ps going up and 51.0 ps going down (runs
  build/h2-agree/sspdexp-typ-s2.5 and -s-2.5), so each walk reads about 0.8 ps late in its own
  direction; walking away from a settled lock in both directions keeps the lock point and the
  slope next to it settled, and leaves that lag in the far parts of the curve.
- The CI run of commit 72cbd79 besides the header's figures: the lead-in's last two cycles 0.061 /
  0.074 / 0.349 uA apart (0.15 / 0.19 / 0.75 % of the peak); sspd_t_sample 167.7 / 226.9 /
  125.5 ps, sspd_td 143.8 / 200.9 / 107.3 ps; 112 / 127 / 124 s of wall time (8 cores, 5 run
  slots); 119.6 CPU-s in the planted filter fault's rerun of the bench loopgain.
