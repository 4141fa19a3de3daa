# model parameters: the divider chain's delay came out half a period short at slow

What failed: div_delay, traced from each fb rise back one stage at a time to the last change of
the stage before, read 580 ps at typ and 563 ps at slow (build/h1-params/run5-typ and run5-slow,
benches/params/chain.sp), though every stage is slower at slow; the trace gave cml2cmos 191 ps at
typ and 24 ps at slow.

Cause: cml2cmos takes 275 ps at slow from hdiv4's rising differential crossing to its output's
rise, more than the 250 ps half period of its 2 GHz input, so the last crossing of either
direction before fbhf's rise was the falling one that came after the crossing that caused it.

Fix: benches/params/chain.awk traces cml2cmos from the rising crossing of h4p - h4n only (the
block is not inverting: at typ the crossing found either way was the rising one); the same runs
then give 580 ps at typ and 813 ps at slow. The CML stages keep the trace in either direction:
their delays (9 to 42 ps) lie far inside their inputs' half periods (31 to 125 ps).
