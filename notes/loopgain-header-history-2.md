# Bench loopgain (benches/loopgain.sh): its header's figures before the clean-clone CI run of commit 72cbd79

The figures and cost paragraphs of benches/loopgain.sh's header as they stood at commit 72cbd79,
before the header took that run's figures. They are of the design before the sampler's own
sampling-edge drivers, the pulser's chain of inverters and the re-centred filter (R1 rppd l = 21
um, 2749 ohm at typ); not rerun. Run folders are under build/ and not committed.

```
Figures (schematic blocks, sspd extracted; `signoff sim signoff/sspll.toml loopgain --corner typ
--out build/lg` in scratch copies of the project, run folders build/h-b2/clean/build/lg and
build/h-b2/patched/build/lg, the latter with tests/cases/faults/lpf-r1-width.patch applied):
                   R1 (lpf deck)  Kvco (band 6)   bw_mhz   pm_deg   cpu_s
  clean tree       2749 ohm       679 MHz/V       41.842   60.95    348
  R1 at half       1378 ohm       679 MHz/V       24.070   53.22    334
Kpd 2.338 uA/ps (2.326e-05 A/rad) in both, the sampler's delay 256.9 ps and pulse 416.8 ps, lock
vctl 0.4967 V. The bench model's own bw_mhz at typ (39.61 in the CI run of commit 7b3088d) has
the same Kpd and filter and takes band 6's slope over 0.4013-0.5013 V (641 MHz/V), the segment
of its table that holds the lock point: the two differ by that slope alone.
Cost: sspd-char.sh most of it (about 230 to 250 s at typ), the two band points about 45 s each,
the filter's .ac under 1 s: 334 to 348 CPU-s above, on a machine of 8 cores loaded to 11 to 15
(notes/fault-lpf-short-bench.md). The band points' deck runs beside the others (model-params.sh
--jobs 2: two ngspice at once), so the bench's wall time is about the sampler deck's alone: the
planted fault's rerun of this bench comes after the rest of the sign-off, where a serial bench
was part of the run's tail. In the clean-clone CI run of commit de78cad: bw_mhz 41.842, pm_deg
60.95, cpu_s 269 (316 in that of commit f6fa595, one deck at a time), the fault's rerun 265 CPU-s
and 24.07 MHz.
```

The same header's reason for this bench gave the bench model's cost at typ as about 57
CPU-minutes (3398 s in the CI run of commit 7b3088d); it now gives the CI run of commit 72cbd79's
(1112 s) beside it.
