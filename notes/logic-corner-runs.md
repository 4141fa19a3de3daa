# Logic: the header's corner figures were those of run C1, on corner files no longer in use

**What failed.** The header of rtl/sspll_ctrl.sv gave the logic bench's corner figures from run C1
(`logic_bench q-typ.txt q-slow.txt q-fast.txt`, parameter files made by benches/model-params.sh
on 2026-12-19 and not in the repository): four cold starts locked on an unlocked loop at slow and
fast cold_487.5 locked in 4.291 us, over the 4 us. The bench `logic` reads the corner files
tests/cases/model/params-{typ,slow,fast}.txt (the sign-off bench `model` with the drawn sampler's
extracted layout, 2026-12-19), on which those misses do not occur.

**Cause.** The corner files came into the repository (commit b87363f) and were made again with the extracted sampler (commit 0a20547); the header kept the earlier run's text.

**Fix.** The header now gives run C2: `build/bin/logic_bench tests/cases/model/params-typ.txt
tests/cases/model/params-slow.txt tests/cases/model/params-fast.txt` at commit 359d759 (its
output the same to the letter as at 499761c; 39.3 s user + 0.1 s sys of CPU, one process):
failures = 23 (typ 8, slow 9, fast 6), cal_fail_cases = 9. Every failed check is in a wake_*
case (the model's silicon-like wake of the helper) but slow's sweep_502.5 (the search one band
off, lock at 3.017 us on a loop 1225 ppm off, lol at 9.15 us). Cold starts: typ and slow
3.032 / 3.110 / 2.958 us at 500 / 487.5 / 512.5 MHz, fast 3.032 / 3.307 / 2.958 us; the sweep
2.97 to 3.09 us at every corner.

**Runs.** Run C1, as the header gave it (moved here unchanged):

> "(run C1, CORNER, CASE)": `logic_bench q-typ.txt q-slow.txt q-fast.txt` on this RTL, the same
> cases on the parameter files measured on transistors at each corner (16 band tables, the
> detector's table, the filter, the helper's pfd, fllcp and retime figures), made by
> benches/model-params.sh on 2026-12-19 and not in the repository; their forced-band case uses the corner's band that
> reaches 16 GHz nearest the middle of its control range (force_8 at typ, force_4 at slow,
> force_12 at fast). Figures of runs L1 and L1w that touch the end bands predate the end band's
> pull-in (ECOUNT below) and are kept where that path is not taken.

>   - At the slow corner's tables the next blind spot (a band that cannot reach the target by a
>     small margin) is met by four of the cold starts
>     (run C1, slow): cold_487.5 locked at band 5 with +814 ppm (only band 6 reaches 15.6 GHz;
>     its trial read -926 ppm as slow, rightly, and band 5's reach below mid-rail falls 0.08 %
>     short), sweep_492.5 at band 4 with +1910 ppm (band 5's trial at +169 ppm read slow),
>     sweep_510 at band 1 with +2126 ppm (band 2's at +387 ppm read slow), edge_498.9 at band 3
>     with +395 ppm (band 4's at +1178 ppm read slow); each verify read 48 of one kind, and lock
>     rose at 2.97 to 3.11 us on a loop that is not locked. The watch after lock saw three of them
>     (lol at 9.0 to 9.4 us); edge_498.9 (+395 ppm) waits for a lock check. Every such case has
>     the target within 0.12 % of the mid-rail frequency of the band next to the one chosen, where
>     a trial's sign is set by the helper's start phase more than by the error, or in the zone
>     above b + 1's mid-rail frequency that b does not reach; a window that sees the stuck loop's
>     walk needs about 1 / error decisions (2500 at 0.04 %), far past the 4 us. Not fixed
>     (notes/logic-slow-corner-false-lock.md).

>     over 4 us. The end band's pull-in (endp) adds 8 + 24 x its windows: at fast, cold_487.5
>     (band 15, +2018 ppm at mid-rail) took 6 windows and locked in 4.291 us, over the 4 us by
>     0.29 us (run C1, fast; a listed miss), and 4.094 us from vctl at mid-rail (`sspll-model
>     cold q-fast.txt --fref 487.5e6`). A pull-in straight from the trial without the restart
>     locked in 3.832 us but read a slip as a turn 0.23 % below the bank and locked there
>     (notes/logic-end-band-cal-fail.md). Each corner's cold starts on this RTL (run C1):
>     typ 3.032 / 3.110 / 2.958 us at 500 / 487.5 / 512.5 MHz, the sweep 2.97 to 3.09 us; slow
>     3.032 / 3.110 / 2.958 us, the sweep 2.97 to 3.09 us (four of them locked on a loop that is
>     not locked: the blind spots below); fast 3.032 / 4.291 / 2.958 us, the sweep 2.97 to
>     3.09 us.
