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
