# lockdet: the window follows the direction of the walk at slow (read memory)

What failed: at slow the window read with the timing walking later (+1 ps a reference edge) was
-2.07 / +7.94 ps around the pump null (centre +2.93 ps; whole-block walk, benches/lockdet/run.sh
slow, 66 cycles, 1154 s of CPU), and with the timing walking earlier (-1 ps an edge) it was
-7.53 / +1.46 ps (centre -3.0 ps; front-end walk, LD_DECK=walkfe, 20 cycles from null + 10 ps,
177 s of CPU). In held-difference terms each comparator flipped about 28 mV past its
reference in the direction it came from: the read keeps the previous edge's answer over a band
of about +-3 ps. At typ the forward walk's window is centred (-0.05 ps); the reverse walk was
not run at typ or fast.

Cause (not confirmed by a run): a read leaves the comparator's decision on its hold nodes (the
winning side's drain falls and pulls its input gate down while the hold lasts); when tracking
resumes, that charge goes onto the coupled node sp / sn, which returns to vcm only through RBP /
RBN (about 1 ns, longer at slow, where rhigh is 25 % higher and the switches weaker), so part of it
is still there at the next sample and biases it toward the previous answer.

Fix: not made for want of time. Candidates: reset the hold nodes to each other (a shorting
switch on ck's fall, before tracking resumes) so that no differential charge goes back; or a
smaller RB x CC; then rerun the walks in both directions at each corner. Until then a timing
that drifts out of the window at slow is read in-window for up to about 3 ps past the edge it
leaves by: the window that a read certifies is the union of both directions' windows, about
-7.5 / +7.9 ps at slow.
