# The logic's closed-loop bench: results of earlier runs

Moved here from tests/logic/closed_bench.cpp's header when the gain calibration's measured
parameter files replaced the earlier ones; the header keeps the present run's figures.

```
// Results with the gain calibration (make test-logic-files and make test-logic, with this file,
// src/model/ and rtl/sspll_ctrl.sv as the gain calibration's work left them: the calibration in
// BIAS, KT1..KT7 = 160 175 190 205 220 240 260 placeholders; the three files with their
// ksens_f and lpf_r1_code placeholders, NOT MEASURED; notes/model-gain-calibration.md):
//   files: failures = 88, cal_fail_cases = 15, cases = 3987; 88 cases failed (typ 1, slow 87,
//   fast 0), each a lock later than 4 us (slow: 86 cold starts, kcal_override_1 among them at
//   4.152 us, and reset_search at 4.016 us after its second release; typ: bank_lo15+0.10% at
//   5.290 us); no gain-calibration check and no lock-flag check failed. Lock times where a band
//   reaches: typ 2.755 / 2.880 / 5.290 us, slow 2.769 / 2.921 / 5.248, fast 2.774 / 2.848 /
//   3.381. 2 min 48 s wall, 2 min 44 s user. Built-in: failures = 0 of 1302 cases, cal_fail_cases
//   = 5, lock 2.771 / 2.856 / 3.460 us; 58 s wall with the lint and the two Icarus tests.
// Results before the gain calibration (build/bin/logic_bench tests/cases/model/params-typ.txt
// tests/cases/model/params-slow.txt tests/cases/model/params-fast.txt, the model's figures, not a
// circuit run): the run, on the
// files of commit 568e942, which are those that benches/model-params.sh wrote inside the bench
// model of the clean-clone CI run of commit 7b3088d (copied by scripts/params-from-run, their
// first lines naming that run; the lock detector with its dummy track-and-hold, its windows and
// latency from its parameter deck, pfd_release_delay from the helper deck), with this file,
// rtl/sspll_ctrl.sv and src/model/ as at commit 098b9f7 (unchanged since but for comments):
//   failures = 111, cal_fail_cases = 15, cases = 3981; 110 cases failed (typ 1, slow 109, fast 0).
//   No lock-flag lie: every window with lock high within 20 ppm, no slip, the helper off while
//   locked, in every case on every file. No lol on a locked loop (every hold, 100 us in hold_F);
//   every ramp's lol within the stated time (0.42 us before to 0.25 us after the ramp's end);
//   every case where no band reaches ends in cal_fail (5 a file).
//   Lock times where a band reaches: typ 2.755 / 2.880 / 5.308 us (min / median / max), slow
//   2.769 / 2.929 / 5.373, fast 2.771 / 2.840 / 3.367; the forced bands 1.592 (typ, force_6) /
//   1.616 (slow, force_3) / 1.624 us (fast, force_11).
//   The misses: at slow 107 cold starts lock after more than 4 us (4.002 to 5.373 us; the nominal
//   delay_500_00.00ns at 4.048 us), ref_lo3+0.20%_drawn and grid_488.20 do not lock within their
//   run, grid_488.20 (a reference a band reaches) ends in cal_fail at 5.850 us, and reset_search
//   locks 4.064 us after its second release; at typ bank_lo15+0.10% locks at 5.308 us. At slow
//   band 3, the band nearest 16 GHz, runs 1684 ppm slow at the search's hold voltage, within a
//   count of the target; read one count slow, the search takes band 2 and the helper's pull-in
//   takes 1.3 us (notes/logic-search-slow-dummy.md).
//   Without a file (commit 098b9f7): failures = 0, cal_fail_cases = 5, lock 2.771 / 2.856 /
//   3.482 us over the 1287 cold starts where a band reaches. On the files of commit 098b9f7
//   (placeholder lock detector entries and pfd_release_delay) the bench failed 1 check of 3945
//   cases, grid_493.30 at slow, 4.930 us (notes/logic-handover-grab.md).
```

## On the files of the commit that added the gain calibration

Moved from tests/logic/closed_bench.cpp's header when the parameter files were made again on the
circuits of commit b6b23a3 (the lock detector's comparators resized and its window re-centred):

```
// Results (build/bin/logic_bench tests/cases/model/params-typ.txt tests/cases/model/params-slow.txt
// tests/cases/model/params-fast.txt, the model's figures, not a circuit run; not timed): on the
// files that benches/model-params.sh wrote in scratch runs of the bench model on the circuits of
// the commit that added the gain calibration (their first lines name the runs: the gain sensor's
// ksens_f and the trim's lpf_r1_code measured, the band tables with five points a band), with this
// file, rtl/sspll_ctrl.sv (KT1..KT7 = 124 142 160 177 220 287 354, KC0..KC7 = 4 4 4 3 4 5 6 7) and
// src/model/ of that commit:
//   failures = 4, cal_fail_cases = 15, cases = 3996; 4 cases failed (typ 2, slow 1, fast 1), no
//   gain-calibration check failed. The misses: ref_mid8-0.01%_drawn at typ (491.529 MHz, band 8,
//   the helper's wake drawn, seed 211) shows lock at 2.873 us and then 1954 cycle slips, the first
//   at 2.907 us, with lock high: a lock-flag lie; three references next to the bank's ends lock
//   after 4 us: bank_lo15+0.10% at typ 4.148 us, bank_hi0-0.10% at slow 4.599 us, bank_hi0-0.40%
//   at fast 5.171 us. Not traced further here. Lock times where a band reaches: typ 2.755 / 2.864
//   / 4.148 us (min / median / max), slow 2.765 / 2.896 / 4.599, fast 2.755 / 2.872 / 5.171.
```

## The datasheet's account of the bench on the files of commits 29307d3 and 7b3088d

Moved from the datasheet's section 4 when the parameter files were made again on the circuits of
commit b6b23a3:

The logic's closed-loop bench (logic, around the loop model) in the clean-clone CI run of commit
7b3088d, on the parameter files then committed as tests/cases/model/params-typ.txt, ...-slow.txt,
...-fast.txt (typ and fast from
the bench model of the CI run of commit 29307d3, before the lock detector's dummy; slow from before
the lock detector): 1 failed check of 3966 cases (slow, grid_493.30, lock at 4.922 us: its
slow-side band read one count slow and taken, then the switch to the fast-side band and the
pull-in; notes/logic-handover-grab.md), 15 cal_fail cases; over the locking cold starts where a
band reaches, typ 2.776 / 2.895 / 3.811 us (min / median / max), slow 2.776 / 2.983 / 4.922 us,
fast 2.764 / 2.841 / 3.329 us. **On the parameter files that this run's bench model made, with
the lock detector's dummy** (now the committed tests/cases/model/params-*.txt, copied by
scripts/params-from-run; notes/logic-search-slow-dummy.md) the same bench reads 111 failed checks
in 110 of 3981 cases: typ 1 (bank_lo15+0.10%, lock at 5.308 us), slow 109, fast 0. At slow 107 cold starts lock after more than 4 us (4.002 to 5.373 us), two
do not lock within their run and one of them, grid_488.20, a reference that a band reaches, ends
in cal_fail; the nominal case at 500 MHz locks at 4.048 us. The cause: band 3, the band nearest
16 GHz at slow, now reaches 16.0 GHz at 0.625 V while the search holds vctl at 0.564 V, so at the
hold voltage it runs 1684 ppm slow, less than one count of the trial window; depending on the
divider chain's start phase and the helper's wake the count reads it one count slow, the search
takes the fast-side neighbour, band 2 (lock point 0.333 V), and the pull-in from mid-rail takes
1.3 us before the 640 ns of the lock certificate. Not yet mended; `signoff/pending` lists it
(logic_bench). On the recorded run's slow file band 3 runs 2862 ppm slow at hold_v_mid
(arithmetic on its table), and that run's cold start at 500 MHz hands over in band 3 and locks in
band 2 at 0.368 V (the table above), in 3.208 us; the logic's bench was not run on those files.
