# lpf: re-centred for the sampler with sharp sampling edges

- What: the sampler with its own sampling-edge drivers (notes/sspd-sharp-edges.md) raised Kpd at
  lock to 4.380 / 3.254 / 6.548 uA/ps at typ / slow / fast on the drawn block's extraction
  (benches/sspd-char.sh, scratch runs at the corners' loop settings, lead-in within 1 ps of the
  lock point), from 2.338 / 1.503 / 4.056. With the former filter the loop would cross at about
  twice its former bandwidth.
- How the new values were chosen: the loop model's open-loop gain (build/bin/sspll-model openloop)
  on the corner parameter files of tests/cases/model/ with their sampler entries replaced by those
  runs' (sspd_lock_timing, sspd_t_sample, sspd_td, sspd_tp, the table) and the filter scaled, R1 by
  s and C1, C2 by 1 / s, which keeps the zero and the pole in place:

  | s | typ MHz / deg | slow MHz / deg | fast MHz / deg |
  |---|---|---|---|
  | 0.50 | 37.2 / 61.9 | 31.3 / 62.0 | 47.8 / 60.3 |
  | 0.55 | 40.7 / 61.0 | 34.3 / 61.1 | 52.4 / 59.2 |
  | 0.58 | 42.8 / 60.5 | 36.0 / 60.5 | 55.2 / 58.5 |
  | 0.60 | 44.2 / 60.1 | 37.2 / 60.1 | 57.1 / 58.0 |

  s = 0.50 puts the geometric mean of slow and fast at 38.7 MHz, the middle of 30 to 50 MHz on a
  log scale, with 4 % to spare at each end; the phase margin stays over 60 deg, above the 55 deg
  that a review asks. R1 rppd 2 x 10.4 um (1379 ohm, 0.502 of the former), C1 four 54.7 um
  cap_cmim (twice two), C2 21 um (0.66 pF, about twice).
- What it leaves: the sampler's spread over the corners (2.0 from slow to fast) is larger than the
  window's 1.67 less the oscillator's and the filter's own spread in the other direction allows
  with more margin; the loop gain's calibration is the fix for that, not the filter.
- The bench model's own figures at each corner (row bandwidth, README's results table) are the
  measurement; these are estimates from scaled files.

- Again, for the version kept (the pulser's gate-delay Tp, the sink mirror's N2 at 4 um, the lock
  detector's drivers among the sampler's clock loads): its characteristic (the same scratch runs,
  lead-in within 0.3 ps of lock) reads 4.890 / 3.954 / 6.314 uA/ps; with the filter at s = 0.502
  the model read 41.4 / 37.7 / 46.3 MHz (fast 7 % under 50 MHz), so s = 0.469 (R1 rppd 2 x 9.7 um,
  1288 ohm at typ; C1 four 56.7 um cap_cmim, about 19.3 pF; C2 21.5 um, about 0.70 pF, 2.15 and
  2.17 times the former): 38.5 / 35.1 / 43.1 MHz and 61.6 / 60.4 / 61.4 deg, 17 % and 14 % inside
  the window's ends.
