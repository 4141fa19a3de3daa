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

## The figures of the clean-clone CI run of commit 72cbd79 (R1 fixed, before the loop-gain trim), moved from the header

```
# Figures (schematic blocks, sspd extracted; the clean-clone CI run of commit 72cbd79: the run
# folder build/signoff/sspll/spec/loopgain/typ, and the planted fault lpf_r1_width's rerun of this
# bench on the patched copy, build/signoff/sspll/faults/lpf_r1_width/run/spec/loopgain/typ; each
# one's command.log):
#                    R1 (lpf deck)  Kvco (band 6)   bw_mhz   pm_deg   cpu_s
#   clean tree       1288 ohm       685 MHz/V       41.320   60.84    183
#   R1 at half        646 ohm       685 MHz/V       23.788   53.11    167
# Kpd 4.890 uA/ps (4.865e-05 A/rad) in both, the sampler's delay 282.8 ps and pulse 426.7 ps, lock
# vctl 0.5242 V; the continuous estimate (G1) 40.91 / 23.57 MHz. The fault's 23.788 MHz lies under
# the row's 30 MHz, so the fault is caught. The bench model's own bw_mhz at typ in the same run
# (40.861 MHz, 60.97 deg) has the same Kpd and filter and takes band 6's slope over 0.4358-0.5358
# V (677 MHz/V), the segment of its table that holds the lock point: the two differ by that slope
# alone. The cold start at 500 MHz of that run's bench model locked in bands 6 / 2 / 11 at 0.5243 /
# 0.3676 / 0.6897 V (typ / slow / fast): typ's points still hold the lock point; slow's band and
# points above are those of the CI run of commit 7b3088d and would be set again for a run at slow
# (signoff runs typ alone).
```
