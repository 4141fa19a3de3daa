# model parameters: an fb source with alternating offsets lost pfd comparisons

What failed: the 1 GHz offset sweep (fb's rising edges shifted by one offset a group of 4 edges,
the offsets 0, 0, +25, -25, ... +450, -450 ps in that order) gave an up rise with no dn rise
within 1.5 ns at 95.6 ns, and the separation of up and dn grew from one comparison to the next
(735 ps, 1.26 ns, 2.3 ns) where the offsets asked for were 275 ps at most by then
(build/h1-params/run1-typ/model-params/sweep40.sp at typ).

Cause: from +X to -X the next fb rise comes 2X earlier; with a 1 ns period and the pulse high
for 500 ps plus its 40 ps edge, the new rise lands before the old pulse has fallen once 2X
exceeds 460 ps, so the PWL's times go backwards there and fb loses an edge: the pfd's divider
then pairs later edges.

Fix: the sweep no longer drives fb with offsets: fllcp and retime are driven on up and dn
directly, one comparison a slot with both outputs falling before the next slot
(notes/params-helper-deck-cost.md). A source of the old form must keep every jump of the offset
under the period less the high time and the edge.

Met again in benches/params/retime.sp: the first sync 1 slot's clk pulse (rise at 1500 ps into a
2 ns slot, high for 1 ns) still stood high when the next slot's rise (100 ps into it) came, and
the analysis found no clk rise in slot 51 (build/h1-params/run3-typ at typ). Fix: that pulse
rises at 900 ps, after both capture changes of its slot, and falls before the next rise; every
clk pulse of the deck now ends within its own slot.
