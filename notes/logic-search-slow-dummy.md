# Band search at slow after the lock detector's dummy: the band nearest 16 GHz reads one count slow

**Failure.** The logic's bench (`build/bin/logic_bench` on the three parameter files that the
bench model of the clean-clone CI run of commit 7b3088d made, with the lock detector's dummy
track-and-hold, now in tests/cases/model/; `signoff sim signoff/sspll.toml model` at each corner
the day before gave the same slow and fast files and the same count) read 111 failed checks in 110 of 3981 cases: typ 1 (bank_lo15+0.10%,
lock at 5.308 us), slow 109, fast 0. At slow 107 cold starts lock after more than 4 us (4.002 to
5.373 us, mean 4.32 us over the failures), two do not lock within their run (ref_lo3+0.20%_drawn,
grid_488.20) and one of them, grid_488.20, a reference that a band reaches, ends in cal_fail at
5.850 us. The nominal case delay_500_00.00ns locks at 4.048 us. The bench model's own cold start at
slow (one chain state, one drawn wake) locked at 2.848 us at 500 MHz and 3.926 us at 512.5 MHz,
within the row lock_time's 4 us.

**Cause.** The dummy raised the tank's mean load by about 2.6 fF a side and lowered every band by
about 0.26 % at slow (notes/lockdet-spur.md): band 3, the band nearest 16 GHz at mid-rail, now
reaches 16.0 GHz at 0.625 V (loop presets) where the search holds vctl at 0.564 V, so at the hold
voltage it runs 1684 ppm slow, less than one count of the search's trial window. Depending on the
divider chain's start phase and the helper's wake delay the count reads it one count slow, the
search takes the fast-side neighbour, band 2, whose lock point lies at 0.333 V, and the helper's
pull-in from mid-rail takes 1.3 us (delay_500_00.00ns: HAND from 2.18 to 3.49 us) before the 640 ns
of the lock certificate. Before the dummy the same mechanism showed in one case (grid_493.30 at
slow, notes/logic-handover-grab.md).

**Not yet mended.** What would: choose between the two bands that bracket the target on both their
counts (the nearer one, not the side the first count reads), or a hold voltage nearer the bands'
16 GHz points at every corner, or a longer trial window where a count is within one of the
target. Each needs the logic's bench and the flow again. Listed in signoff/pending (logic_bench,
lock_time_target).
