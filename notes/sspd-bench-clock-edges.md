# Bench sspd: idealised clocks read the detector 20 % low

- What: the first version of benches/sspd.sp drove trk/trkb/pls/plsb from pulse sources with
  40 ps linear edges, trk and trkb crossing together, and a 153 ps settling delay. It gave
  2.73 / 1.97 / 3.54 uA/ps at typ / slow / fast on the schematic (with its estimated wire loads),
  against 3.41 / 2.60 / 4.34 from the earlier gain bench, which runs the real pulser.
- Cause: the detector's gain depends on how the track switches open. With the sspd as its load
  (plus 8.5 fF of wire a clock), the real pulser at typ gives these edges: trk falls in 56 ps
  (10 to 90 %), trkb rises in 43 ps and crosses trk 6 ps after it, pls rises in 42 ps and falls
  in 34 ps, the settling delay is 146 ps and the pulse 418 ps. An idealised closing edge changes
  the held value's timing and size by about 20 %. A stiff 30 ohm drive instead of the tank's
  impedance gave 2.99 at typ on the idealised clocks.
- Fix: the bench's clock sources follow the measured typical pulser waveforms. It then gives
  3.44 uA/ps at typ on the schematic, within 1 % of the gain bench's 3.41. The same typical clocks
  serve every corner, so the pulser's own spread over the corners (Tp 500 ps at slow, 351 ps at
  fast) is not in the bench's figures; the loop benches run the real pulser.
