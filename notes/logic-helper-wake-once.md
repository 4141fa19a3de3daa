# Logic: the search's wait of 24 ns was shorter than the helper chain's 28 ns wake (fixed: one wake a search)

**What failed.** The band search restarted the helper (fll_en low one cycle) before every trial and
opened fcount's gate 3 cycles (24 ns at 500 MHz, 23.4 ns at 512.5 MHz) after fll_en rose, against
fb's first edges 0 to 12 ns after it. The helper chain's wake on transistors (hdiv4.spice, its wake
table; benches/hdiv4/hdiv4_wake.sh) is 6.0 to 28.0 ns over the corners at 0 and 100 C: slow at
0 C 28.0 ns (cml2cmos's last stage sits off its trip point for about 10 ns), slow at 100 C 14.5 ns,
typ 8.4 to 9.4, fast 6.0 to 7.0. A chain that starts after the gate opens loses about one count a
ns late (0.26 % at W = 48), at every trial; and a wait of 28 ns and more before every trial would
cost 2 cycles more a trial.

**Cause.** The restart between trials was kept from the search that decided on the helper pfd's
phase; the search decides on counts, which need the chain running but not a fresh pfd.

**Fix (rtl/sspll_ctrl.sv, the commit that adds this note).** fll_en rises once a search, at the
first trial's entry, and stays high through every trial and the hand-over. The first trial waits
the wake (WIN[7:6] + 3 cycles, reset 5: 39.0 ns at 512.5 MHz, 11 ns over 28 ns) before cnt_en;
the later trials wait only for the band switch and cnt_clr (2 cycles, 15.6 ns at 512.5 MHz,
against the varactor gate's lag of about 2.9 ns). The helper is restarted only before a pull-in
(PWAIT: fll_en low one cycle, PULL's first cnt_en wake cycles after its rise), where fllcp pumps
on the pfd's decisions. WIN's reset value is 0xb0 (was 0x70). A cold start's four trials take
57 + 3 x 54 = 219 cycles (224 before; a restart with the same wait before every trial would take
232): lock = 351 + L cycles from reset release, 2.880 us + L at 487.5 MHz.

**Figures (the loop model's, not a circuit run).** `build/bin/logic_bench
tests/cases/model/params-typ.txt ...-slow.txt ...-fast.txt` on that commit, the start delay
tried 0 to 30 ns in 0.25 ns steps, the drawn delay over 6 to 28 ns and over 0 to 30 ns: lock at
487.5 / 500 / 512.5 MHz over every wake typ 2.970-3.077 / 2.840-2.864 / 2.786 us, slow
3.397-3.479 / 3.112-3.136 / 2.872-2.896 us, fast 2.921-3.077 / 2.840-2.960 / 2.763-2.779 us
(3.6 us asked); failures = 1 of 3945 cases (slow grid_493.30, notes/logic-handover-grab.md).
The directed bench (tests/logic/ctrl-tb.sh, its crude model's wake now drawn over 0 to 30 ns):
0 failures.
