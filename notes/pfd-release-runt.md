# pfd: a ref edge that met the release could half-toggle the ref divider

What failed: the first form of the release (the flop clocked by fb's divided edge driving the
ref-side tspc2 enables directly) was swept on benches/pfd/pfd_release.sp. At fast, with the ref
edge 335 ps after fb's first edge (about 6 ps past the point where an edge stops being counted),
the first up came after the 1st ref edge past fb's instead of the 2nd or 3rd (j = 1, up - dn =
-3.65 ns): that edge met the enable's rise inside the first tspc2 stage, and its partial toggle
clocked the second stage (run folder build/pfd/rel-fast, circuit before the retiming flop).

Cause: the release's Q rises at a time set by fb, asynchronous to ref; a tspc2 whose en rises
during its own clock edge can give a runt on q, which the next stage takes as an edge.

Fix: the release is retimed by a second sg13g2_dfrbp_1 clocked by ref's falling edge (an
sg13g2_inv_1 on ref), whose Q enables the ref divider. The enable then rises only just after a
ref falling edge, half a reference period from the next rising edge, and a metastable retiming
flop has that half period to settle. The rule of the first comparison moves by half a period:
the counted ref edges are those later than t_f + t_rel with t_rel about 1.5 ns at typ (pfd.spice
has the figures at each corner), and the first compared phase lies in (t_rel - 2 ns, t_rel] at the
pins less the pfd's own path difference.
