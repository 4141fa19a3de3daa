# pfd: long blind time after each comparison weakens the frequency decisions

Cause: after the later edge of a comparison the kit-flop PFD needs clock-to-Q (about 220 ps), the
reset gate, the flop's reset-to-Q (about 300 ps), the reset gate's release, and the flop's recovery
time before a new clock edge registers (RESET_B rising to CLK rising: 100-150 ps for
sg13g2_dfrbp_1, 50-100 ps for sg13g2_dfrbpq_1; scratch run `rec.sp` in `build/sim/pfd/`). In all,
a ref or fb edge that comes less than about 860 ps (typ) after the later edge of the previous
comparison is lost (`benches/pfd/pfd_blind.sp`). That is over 40 % of the 2 ns period. With a frequency
offset the detector then re-pairs the edges after a lost edge, and reports the wrong sign until the
phase has walked back through zero. In `benches/retime/retime_dec.sp` (typ, fb 2 % slow) the counts were 8
dec_up against 5 dec_dn out of 14 clk125 samples; a behavioural count with a zero blind time gives
10 against 2.

Tried: sg13g2_dfrbpq_1 instead of sg13g2_dfrbp_1. The blind time stayed between 800 and 900 ps
(scratch run `blind.sp`), so the change was not kept.

Not fixed here. Ways out that were not run: two detectors on alternate edges (ref and fb each
halved by a toggle flop, with the ups ORed and the dns ORed), which halves the blind fraction; or
logic that compares the two counts with a margin rather than by sign alone. The band search in the
logic has to allow for wrong-sign decisions in about b/T of the samples (b the blind time, T = 2 ns)
whenever the frequency error is large.

Later runs (benches/pfd/pfd_sweep.sp with the 78-MOS transistor-flop retime as load, run folders
build/sim/fll/pfd_sweep-typ, -slow, -fast): the retime's larger input load (10.1 fF against 5.4 fF)
lengthened the minimum up/dn pulse to 433 ps typ, 609 ps slow, 319 ps fast. At slow the blind time
then reaches the 1 ns points of the sweep: at +1000 ps the charge per comparison is -4.6 fC (wrong
sign) and at -1000 ps -0.9 fC, where typ gives +31 / -29 fC. In benches/retime/retime_dec.sp with fb 2 %
slow the counts were 8 dec_up / 5 dec_dn at typ and 6 / 5 at slow, out of 14.

Later: the share of wrong decisions was measured through the real pulser, refdiv4 and retime, and
the pfd now divides ref and fb each by 4 ahead of its flops, which makes the wrong share b / 8 ns
(the note "pfd: the blind time after each comparison made the band search's decisions near a coin
toss"). The blind time b itself is unchanged.
