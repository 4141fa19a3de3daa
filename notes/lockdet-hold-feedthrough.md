# lockdet: the windows read off-centre and unequal (hold-node feed-through)

What failed: the first lock detector (one replica track-and-hold whose hold nodes fed both
comparators, no cancellation) read windows of 6 ps with their centre 3.1 ps after the pump null
at fast, and at typ the two comparators' thresholds in the held difference differed between the
two windows (the hi comparator read in-window at +148 mV in the lock window and out of it at
+65 mV in the opposite one). Run: benches/lockdet/run.sh, 66 cycles of 1 ps at typ, slow and fast
(schematic; 1060 s of CPU each).

Cause: while holding, each hold node stays coupled to its side of the tank through the off
switch's capacitances, so the held difference carries a 16 GHz ripple of tens of mV (the hold
node is a few fF against the switch's 1 to 2 fF); the comparator decides at a fixed time after
the sample, where the ripple's phase depends on the tank's timing, and in the opposite window
with the opposite sign. The main sampler has the same feed-through, but its pump integrates over
several tank periods.

Fix: a copy of each switch, always off (nmos gate at vss, pmos gate at vdd), from the opposite
side of the tank to each hold node, so that the differential feed-through cancels (left: the
common-mode part). After it the held difference stayed flat to 0.1 mV until the comparator
clock rose (front-end walk at typ, benches/lockdet/run.sh with LD_DECK=walkfe).
