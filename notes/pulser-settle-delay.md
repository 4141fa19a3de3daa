# pulser: settling delay and pulse edge too slow in the first drafts

- Cause: the first draft took the delayed reference A from a kit delay cell
  (`sg13g2_dlygate4sd1_1`); trk-fall to pls-rise was 353 ps at typ, against a target of
  100-150 ps. With four `sg13g2_inv_1` in its place it was still 338 ps: the gate was a
  `sg13g2_nand3_1` (three stacked 0.74 um nmos) driving both halves of the pls/plsb splitter
  directly, and its falling output alone took about 160 ps.
- Fix: en moved to a `sg13g2_nor2_1` that gates Bbar, the gate became a `sg13g2_nand2_2` that drives one
  `sg13g2_inv_2`, and the splitter is driven from that. The RC delay line is driven from the
  buffered reference (n2) and A passes through two inverters only, so the inverter delays
  on the pulse's two edges partly cancel and the RC sets most of Tp.
- Runs: `benches/pulser/pulser_timing.sp` at typ/slow/fast, run folders
  `build/sim/sspd/pulser_timing-*`. Settle delay after the fix: see the pulser header.
