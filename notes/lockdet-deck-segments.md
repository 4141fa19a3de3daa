# lockdet parameter deck: short segments fail, the walk is cut at each window's far end

What was too slow: the lock detector's parameter deck (benches/params/lockdet.sh, the whole block
beside the sampler on the tank at the loop's amplitude, one run of 58.7 ns walking the timing
2 ps a reference edge across both windows) cost 958 / 965 / 980 s of CPU at typ / slow / fast in
the clean-clone CI run of commit 7b3088d, about 16 minutes of one core, the longest single run of
the bench model. Aimed at: about 450 s a corner and a shorter wall time.

How it was measured: the former deck run by hand at the three corners side by side on a header
and netlist made as scripts/params-by-hand makes them (the drawn sampler's extraction), runs
build/h-b1/ref-typ, -slow, -fast: 1481 / 1493 / 1492 s of CPU on this machine (8 cores loaded 11
to 13), and every ld_* entry and the pump null equal to those of tests/cases/model/params-*.txt
(the CI run of commit 7b3088d) to the last digit:

| corner | null ps | ld_win_lo / hi ps | ld_win2_lo / hi ps | latency |
|---|---|---|---|---|
| typ | 53.889 | -4.246 / +5.765 | 29.008 / 37.007 | 1 |
| slow | 44.877 | -2.360 / +5.647 | 28.874 / 36.880 | 1 |
| fast | 21.024 | -3.118 / +2.882 | 28.168 / 34.163 | 1 |

## Tried first: a short segment a window, each with its own lead-in (not taken)

Two ngspice runs side by side, one a window, each one lead-in reference cycle at the grid point
below the window's last read out, then 2 ps a reference edge on the former grid across the window
to its first read out above (typ: grid 1 points 1 .. 7, grid 2 points 2 .. 7; 16.7 and 14.7 ns).
At typ the opposite window's segment (build/h-b1/seg-typ/seg-w2, 372 s of CPU) read
"in in in in in lo" where the whole walk read "hi in in in in lo": its lower edge moved by a grid
step, and the script failed its own check. The replica's held difference at the segment's points
was 57.8, 30.2, -3.9, -39.8, -74.9, -106.8 mV against the whole walk's 80.7, 46.3, 8.6, -30.2,
-67.6, -101.7 mV at the same grid points (the walk's cycles 16 to 21), off by 23, 16, 12.5, 9.6,
7.3 and 5.1 mV: a memory that decays by about 0.75 a reference edge, excited by a change of the
timing (the sampler's mean current was off by 5.2 uA at the first point, 0.9 uA at the last; dt
itself only by 0.09 to 0.02 ps). From the operating point at a fixed timing the block settles much
faster (the whole walk's first four cycles at one timing: -86.6, -110.1, -115.6, -117.7 mV at
typ), so it is the walk's own history that the reads carry: at the edges the held differences lie
within about 8 mV of the comparators' thresholds (typ: hi fires at 80.7 mV and not at 72.5 mV),
so a segment must repeat several edges of the walk before its first read (at 0.75 an edge, about
a dozen to come within 1 mV of the walk's state): no saving. The lock crossing's segment was
stopped unfinished once this was seen. Which
node holds the memory was not isolated (the replica's bias vcm, about 43 kohm and 0.2 pF, 9 ns,
would fit).

## Taken: the former walk, cut above each window

The same deck and walk with what lies above each window's first read out left out: grid 1 up to
its point a1, the former fast walk's three cycles (the same timings, now starting from point a1),
grid 2 up to point a2 (a1 / a2 = 7 / 7, 7 / 7, 6 / 6 at typ / slow / fast, from the former deck's
reads above). Up to grid 1's point a1 the run is the former one cycle for cycle; on grid 2 only
cycles 6 or more edges before a read differ. The script now fails if the read at either end of a
grid's walk lies in the window (the former check, each window inside its walked span with 1 ps to
spare, compared edges in dt with spans in the walk's timing, which differ by about 1.4 ps).

Runs build/h-b1/E-typ, -slow, -fast (the same header and netlist as the reference runs):

| corner | ns | CPU s (former) | null ps | ld_win_lo / hi ps | ld_win2_lo / hi ps | latency |
|---|---|---|---|---|---|---|
| typ | 44.7 | 1095 (1481) | 53.889 | -4.246 / +5.765 | 29.006 / 37.006 | 1 |
| slow | 44.7 | 1116 (1493) | 44.877 | -2.360 / +5.647 | 28.873 / 36.880 | 1 |
| fast | 40.7 | 1077 (1492) | 21.024 | -3.118 / +2.882 | 28.166 / 34.161 | 1 |

Every edge on the same grid points as the former deck's; the window at the lock crossing and the
null to the printed digit; the opposite window within 0.002 ps (dt at the same grid points read
up to 0.002 ps apart; the replica's held differences there within 0.6 mV at typ); the latency
the same, its OR rule checked at 3 clk125 reads (5 before). Wall time: one run of 40.7 to 44.7 ns
instead of 58.7 ns. The CPU time falls to 0.74 / 0.75 / 0.72 of the former deck's, about 710 / 720 / 710 s at the
CI run's times (958 / 965 / 980 s there before): above the 450 s aimed at. What is left is set by the walk's
history: the lead-in and the first grid's points from the window's lower side, and the fast walk
and grid 2's points before the opposite window, which the reads need as they are.
