# model parameters: one deck of the whole helper path was too slow for the parameter script

What failed: the first deck for the helper's figures in benches/model-params.sh ran the detector
path of benches/model-decisions.sp (pulser, sspd as its load, refdiv4, pfd, fllcp, retime, bias)
at 500 MHz through 38 comparisons with fb offset 0, 0, then +-25 to +-450 ps, 305 ns at a 10 ps
step at most. At typ it had not finished after more than 5 minutes of one core (run folder
build/h1-params/t1, stopped), against the 3 minutes that all the block decks of the script may
take together. A cut to 1 GHz inputs (one comparison each 4 ns, without the pulser and sspd) took
145 s for 153 ns at a 40 ps step (build/h1-params/run1-typ/model-params/sweep40.sp).

Cause: the cost is per time point of the whole path (about 18 ms a point at typ with PSP103 on
every device), and the sweep needs one 8 ns comparison a point; the pulser and the sspd's switches
add their own edges on every reference edge.

Fix: the path deck runs 2 comparisons at zero offset only (17.5 ns, 34 s at typ at a 20 ps step),
for the figures that need the real path (pfd timing, pfd_first_edge, refdiv4). The sweeps that
read fllcp's dead zone and retime's captures drive those blocks alone from PWL sources through kit
sg13g2_buf_1 (the strength of the pfd's kit flop outputs) on their macro loads, 3 ns and 2 ns a
point (benches/params/deadzone.sp: 43 points in 25 s at typ; benches/params/retime.sp). The
separation that the model reads (up's rise against dn's at the pfd outputs) is measured from the
waveforms in both. The helper deck at 10 ps (34 against 51 s) moved pfd_delay by 3.0 ps and
refdiv_delay by 3.7 ps (build/h1-params/run2-typ and run2b-typ).
