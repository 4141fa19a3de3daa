# Lock detector: the dummy track-and-hold widened the window

**Failure.** With the dummy track-and-hold (notes/lockdet-spur.md) and the window resistors as they
were (RW1/RW2 rppd 0.5 x 13.5 um), the bench model's lock detector deck at typ
(`signoff sim signoff/sspll.toml model --corner typ`, 2026-12-20) read the window at -5.55 /
+8.38 ps from the pump null, 13.9 ps wide against 10.0 before; 80 consecutive in-window reads
(640 ns, the logic's certification) then certify only 21.7 ppm, over the 20 ppm that the flag
must hold. At slow the same deck, run by hand with the loop bench's environment, failed its own
check: "a window starts before the walk" (the window wider than the walked span).

**Cause.** The dummy's switches and off copies sit on sp/sn in both phases: while the hold nodes
track, sp/sn carry the dummy's off devices as well, which lowers the replica's held amplitude
(the tank load a side rose from a mean of 6.27 to 8.88 fF at typ), so the fixed threshold Vw maps
to more picoseconds.

**Fix.** RW1/RW2 0.5 x 9.7 um (13.5 um x 10.0 / 13.9): the parameter deck by hand at the three
corners (scratch folders, the drawn sampler's extraction) read -3.61 / +6.40, -2.71 / +5.30 and
-3.43 / +4.57 ps at typ / slow / fast, 10.0 / 8.0 / 8.0 ps wide, centres +1.40 / +1.30 / +0.57 ps;
80 reads certify 15.6 / 12.5 / 12.5 ppm. The deck's guesses move to those centres (55.3 / 46.1 /
21.6 ps).

**In CI.** The bench model's deck of the clean-clone CI run of commit 7b3088d read -4.25 / +5.77,
-2.36 / +5.65 and -3.12 / +2.88 ps (10.0 / 8.0 / 6.0 ps wide, centres +0.76 / +1.64 / -0.12 ps);
the walk's 2 ps grid lies differently against each run's null, so an edge moves by up to 2 ps
between runs. 80 reads certify 15.6 / 12.5 / 9.4 ppm.
