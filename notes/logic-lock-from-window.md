# Logic: lock was read from one kind of pfd decision, and the lock check woke the helper

**What failed.** rtl/sspll_ctrl.sv before this change declared lock when the helper pfd's
decisions over a window were of one kind only (all up, all dn or all none: a static phase), in
the verify after the hand-over (48 decisions), the watch after lock (768) and a lock check every
1024 cycles (192 decisions, the helper woken for 200 cycles, 20 % of the time). Run C2 of the
logic bench (`logic_bench tests/cases/model/params-typ.txt ...-slow.txt ...-fast.txt`, commit
359d759): at typ, wake_cold_500 and wake_lock_hold stayed locked at band 6 with +116 ppm and
+128 ppm while every window read one kind (the watch 768 dn, each check 192 up); slow's
sweep_502.5 read 48 dn of 48 at +1225 ppm and lock rose at 3.017 us, the watch setting lol only at
9.15 us. Run L1 (built-in parameters): a loss of lock of 625 ppm (lol_residual) was seen only at
the fourth check, 39.2 us after the step, and never with the silicon-like wake (run L1w).

**Cause.** A loop off by e walks the pfd's phase e x 8 ns a decision; a window of N decisions
sees a walk only when the phase crosses a decision boundary in it, so errors below about 1 / N
(0.13 % for the watch) read as static, and errors above about 5 % step over the detector's
resolution band and read one-sided. Seeing 20 ppm for certain through the pfd takes about 50,000
decisions (400 us). Each check also woke the helper, whose pump current the locked loop had to
carry, and its dividers restarted in an arbitrary state at each wake.

**Fix.** The lock detector (lockdet) reads the sub-sampling loop itself: at each reference edge a
replica track-and-hold of the tank and two comparators give in-window (|timing - pump null| <= X,
X = 3 to 5 ps) or out, retimed into clk125. Lock is declared after LCERT = 80 consecutive in-window
reads (certifies e < 2 X / (79 x 8 ns) = 15.8 ppm at X = 5 ps, below 20 ppm; 640 ns > 0.5 us)
with the hand-over's count within TOL = 4 counts of 8 W (a wrong harmonic is 12 counts off), the
helper on with its pump off (fcp_en = 0) for that count only. From lock on the helper stays off
(fll_en = 0, no periodic check); LOUT = 2 consecutive out-of-window reads set lol, drop lock and
start a new search, within 2 X / e + (LOUT + latency + 2) cycles (20 ppm: 50 cycles + that).
Remaining blind spots (aliasing of the reads near k x 3906 ppm, a slip to a neighbouring harmonic
after lock) are argued in the RTL header. Run on this RTL: the directed bench
(tests/logic/ctrl-tb.sh, its own model): lol at 20 ppm, 100 ppm, 0.1 % and 2.5 % within the stated
bound (26, 10, 7 and 7 cycles against 58, 17, 8 and 8 with the model's latency), a locked run of
20000 cycles with a lone out-of-window read every 97 cycles never set lol, and a grab at the
wrong harmonic was never declared locked; not yet the closed-loop bench.
