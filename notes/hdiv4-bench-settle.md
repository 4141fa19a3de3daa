# hdiv4 and the helper chain: a correct divider failed its check while still starting up

What failed: benches/hdiv4/hdiv4_range.sp at slow, 14 GHz phase, with a settling count of 4 output
periods (build/h1-helper/hrange-slow-14, hdiv4 without its wire loads): the first period checked
was 0.28 source periods off the 8 expected, against a tolerance of 0.25, and the point failed;
every later period was within 0.006 source periods. A first hand deck of the whole chain (the
first form of benches/model.sp, kept in the run folders as build/h1-helper/chain-*/deck.sp) showed the same at slow: at 12 GHz the first fb edge came at
4.26 ns, more than 3 fb periods into the run, and the next fb period was still 0.24 source periods
long (build/h1-helper/chain-slow-12); at 10 GHz the first two periods were 1.2 % and 0.7 % long
(chain-slow-10).

Cause: start-up, not speed. The dividers leave their balanced operating point through a kick
(div2) and .ic (hdiv4), and cml2cmos's coupling capacitors and self-bias nodes (about 40 kOhm)
settle over a few ns; the edges of those first periods move by a fraction of a source period.
A settling count in output periods is shorter in time at a higher frequency, so the check caught
the start-up at the top of the range first.

Fix: the settling counts were raised: 8 output periods in hdiv4_range.sp (18 and 22 GHz then
passed at slow with every checked period within 0.004 source periods), and 5 fb periods
(80 phase periods, 4 to 8 ns over the grid) before the 5 periods checked by benches/model.sp.
The tolerance stays at 1/4 of a source period, so a missing or an extra edge still fails.

Two ngspice traps met on the way: `.ic v(node)={vddh-0.3}` is a syntax error (.ic takes numbers
only; the decks use 2.1 V and 2.0 V, which hold at every corner); and a `.param` is not a vector in
`.control` (`let tstep = 1/(2*fph*50)` fails with "RHS invalid"), so the bench fills the numbers
into the deck's text instead.
