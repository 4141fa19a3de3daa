# The held-off hdiv4's stand-in, written four times

**Seen** (reading the change of this work once more): the stand-in of a held-off hdiv4 by its two
input followers, their off sinks, the input and follower wire and its output loads is now a view
of its own, `hdiv4_off` in benches/views.spice (the loop bench's two hdiv4), and is still written
out inline in benches/params/bands.sp (both hdiv4), benches/model.sp and benches/params/chain.sp
(the Q one, without its output resistors). The devices and values are the same in all four.

**Cause.** The view came with the loop bench's cut (notes/loop-cost-cut-2.md) after the three
decks had their inline copies (notes/hdiv4-standin-bands.md, notes/model-divider-points.md), and
those decks were not changed so that their figures stayed those of the CI runs that made them.

**Fix, not yet made.** The three decks to include benches/views.spice and instantiate hdiv4_off
(the Q hdiv4 of model.sp and chain.sp with its outputs on their wire alone, as in the macro), then
one run of each at one corner to show the same figures. Not made after the clean-clone CI run of
commit 5554fab, whose figures the documents give: a netlist change then would have landed
without a CI run of its own.
