# Bench sspd (benches/sspd.sp): its header's figures of the former sampler

The figures paragraph of benches/sspd.sp's header as it stood at commit 72cbd79, before the
header took the figures of the clean-clone CI run of that commit. They are of the drawn sampler
before its own sampling-edge drivers, the pulser's gate-delay Tp and the sink mirror at 1:1
(the sampler of the clean-clone CI run of commit de78cad), on this bench as it now is (each copy
on its own pulser, the loop's tank amplitude, vctl at the corner's preset); not rerun. Run
folders are under build/ and not committed. How those figures compare with the bench model's,
and why: notes/sspd-bench-own-pulser.md.

```
Figures (extracted layout, `signoff sim signoff/sspd.toml sspd --corner C --out
build/hb/final-C`, the three corners side by side on 8 cores shared with other runs; the former
deck took 110.2 s at typ and 123.4 s at fast in the same hour, build/hb/old-typ, -fast):
        kpd_ua_ps  lock_dt_ps  held_mv  kick_mv  pins_mv  cpu_s  bench model's Kpd at lock
  typ   2.57100    53.5975     120.935  2.6650   1031.69  162.5  2.338 (+10.0 %)
  slow  1.52471    44.7800      70.590  1.8500   1008.71  153.2  1.503 (+1.4 %)
  fast  4.31901    20.5934     157.935  3.4180   1255.89  162.2  4.056 (+6.5 %)
The bench model's figure (bracketing pair, benches/sspd-char.sh) reads lower since its walk
reads each timing one cycle after a 2.5 ps step, before the sampler has fully answered it; the
fewer steps from its lead-in the pair lies, the lower (notes/sspd-bench-own-pulser.md).
```

The same header's counts gave, for that sampler, the crossing's drift over pass 1 (typ 52.48 and
52.97 ps in cycles 2 and 3, 53.60 ps in cycle 5) and the slope's move from cycle 4 to 5 (+0.8 /
+0.3 / +1.4 % at typ / slow / fast); the header keeps them beside the present sampler's.

The bench model's Kpd at lock in the last column is that of the clean-clone CI run of commit
de78cad (the same in that of commit 5554fab), whose sampler these rows are of; the
characteristic run by hand on the same header and extracted netlist (build/hb/char-C) read it to
the digit (notes/sspd-bench-own-pulser.md).
