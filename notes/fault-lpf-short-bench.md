# The planted filter fault on a short bench: loopgain in place of a rerun of the bench model

**What was wanted.** The planted fault lpf_r1_width (tests/cases/faults/lpf-r1-width.patch: the
loop filter's R1 drawn 4 um wide instead of 2 um, half its resistance) aimed at the row
bandwidth_typ (model.bw_mhz at typ), so signoff reran the whole bench model at typ on the patched
copy: 3398 CPU-seconds in the clean-clone CI run of commit 7b3088d (its lock detector deck, the
divider search, the noise decks and the 16 band tables). (This note first said that a command
fault runs once more on a clean copy, so about twice that; the fault is a `fails =` fault, which
reruns its row's bench on the patched copy alone and compares with the run's own result.) The sign-off must fit 200 CPU-minutes for the whole CI run.

**Fix.** A short bench, benches/loopgain.sh (a command bench, run at typ alone, the corner of its
one row): benches/model-params.sh --bands 6 --step-only --points 0.45,0.55 measures the filter
(benches/params/lpf.sp, its .ac: R1, C1, C2), the sampler (benches/sspd-char.sh: the table whose
slope at the lock crossing is Kpd, the lock timing, the pulse's delay and width) and two 3 ns
points of band 6 (benches/params/bands.sp, the band the bench model's cold start at 500 MHz locks
in at typ) 0.1 V apart about its lock vctl; the other entries of the file are placeholders that
openloop does not read (--step-only). `sspll-model openloop FILE --band 6` gives bw_mhz and pm_deg.
The row bandwidth_blocks (loopgain.bw_mhz, 30 to 50 MHz, typ) takes the fault; the row
bandwidth_typ, which nothing else used, is gone, and the locked row bandwidth keeps model.bw_mhz
at every corner.

**Figures** (`signoff sim signoff/sspll.toml loopgain --corner typ --out build/lg` in scratch
copies of the project, build/h-b2/clean and build/h-b2/patched, the latter with the patch applied
by `patch -p1`; schematic blocks, sspd extracted; a machine of 8 cores loaded to 11 to 15):

| copy | R1 (lpf deck) | Kvco (band 6, 0.45-0.55 V) | bw_mhz | pm_deg | cpu_s |
|---|---|---|---|---|---|
| clean | 2748.7 ohm | 679 MHz/V | 41.842 | 60.95 | 348 |
| patched | 1378.4 ohm | 679 MHz/V | 24.070 | 53.22 | 334 |

So the row passes on the clean tree and fails (under 30 MHz) on the patched copy. The bench's
bw_mhz is the model's bandwidth on the blocks' figures with the band's slope over 0.45-0.55 V
(679 MHz/V); the bench model's own bw_mhz at typ, 39.61 in the CI run of commit 7b3088d, takes the
slope of the segment of its table that holds the lock point (641 MHz/V over 0.4013-0.5013 V), the
same Kpd and filter: the two figures differ by that slope alone.

**Cost.** sspd-char.sh is most of it (about 230 to 250 s), the two band points about 45 s each and
the filter's .ac under 1 s: 348 CPU-s on the loaded machine, so about 12 CPU-minutes for the fault
(patched and clean) against about 113 before.
