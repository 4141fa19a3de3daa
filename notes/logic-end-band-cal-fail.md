# Logic: the end check called band 15 unreachable at 0.2 % from its mid-rail frequency

**What failed.** `logic_bench q-fast.txt` (the parameter file measured on transistors at
the fast corner) on rtl/sspll_ctrl.sv before this change: cold_487.5 (target 15.6 GHz) ended in
cal_fail at band 15, 2.737 us after reset release, and lol_step_up (every band 400 MHz higher
after the first lock check) set lol and then ended in cal_fail at band 15 instead of locking again;
failures = 17 on that file. Band 15 spans 15460 to 15776 MHz at fast, so it reaches 15.6 GHz.

**Cause.** After a search ending at band 15 (or 0) the end check (EWAIT, ECOUNT) read one window
at mid-rail and called cal_fail when its counted half was one-sided towards outside the bank
(net <= -12 at band 15). A one-sided window says only which side of the mid-rail frequency the
target lies on, not how far: band 15 was +2018 ppm fast at mid-rail (+1967 ppm after the step)
and read 48 dn of 48, the same as a reference 3 % below the bank. A sign at mid-rail cannot tell
a target within the band's reach below mid-rail from one outside the bank.

**Fix.** A search that ends at band 15 (its last trial, which read fast or balanced) goes to the
pull-in by the helper alone (PWAIT, PCOUNT, flag endp), whose turn proves that the band reaches
the target; band 0 (never a trial) keeps its end window, and when that window is one-sided
towards outside the bank the same pull-in follows instead of cal_fail. A pull-in that does not
turn within its 8 windows takes no step out of the bank and ends in cal_fail, so above_bank and
below_bank still do. The hand-over, its 48-decision verify and the watch after lock follow as
on every path. Run C1 (`logic_bench q-typ.txt q-slow.txt
q-fast.txt` on the RTL with this change): fast cold_487.5 locks at band 15 on a
locked loop (-1.6e-7 ppm), but in 4.291 us, over the 4.0 us of row lock_time by 0.29 us (the
pull-in took 6 windows of 24, 1.18 us; a listed miss); fast lol_step_up locks again 3.968 us
after lol; cal_fail_cases = 3 at each corner. The directed bench (tests/logic/ctrl-tb.sh) keeps
directed_failures = 2 (the reset case and the locked run, both failing before this change too)
and directed_cal_fail_cases = 2; its unreachable cases now end in cal_fail after 748 and 476
cycles instead of 332.

**Tried and left out.** Going from the turned end-band pull-in straight to the watch after lock
(no verify) locked fast cold_487.5 in 3.897 us, but in the directed bench a wrong stretch ended a
pull-in at band 0 and 15 for the unreachable references early, and lock rose on them (lock = 1,
no cal_fail): the verify stays. Starting the end band's pull-in straight from the trial at band 15 (no restart, no
wait, the helper's phase running on) locked fast cold_487.5 in 3.832 us, but `sspll-model cold
q-fast.txt --fref 482e6` (15.42 GHz, 0.23 % below band 15's lowest frequency) then locked at band
15 with +9523 ppm after a pull-in that read as turned in its second window (the trial's walk
reached a slip), and 484.5 MHz, which band 15 reaches by 0.28 %, ended in cal_fail; with the
restart, 482 MHz ends in cal_fail and 484.5 MHz locks (4.52 us): the restart stays. A hand-over
settle of 12 cycles after the end band's pull-in let the directed bench's 560 MHz reference lock
at band 0. What would bring this path under 4 us is not found. With vctl starting at mid-rail
(`sspll-model cold q-fast.txt --fref 500e6 --fref 487.5e6 --fref 512.5e6`) the figures are 3.032,
4.094 and 2.958 us, lock_us = 4.094.
