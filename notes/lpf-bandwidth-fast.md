# Bandwidth over 50 MHz at fast once the search ends mid-range

**What failed.** The bench model of the clean-clone CI run of commit 29307d3 read bw_mhz 54.457 at
fast (pm_deg 58.58) against the specification's 30 to 50 MHz; typ read 41.944 (its slow run
failed at the lock detector's deck, since mended). The CI run of commit 321187a had read 40.097
at fast.

**Cause.** The band search on counts ends in the band nearest 16 GHz at mid-rail: at fast band 11,
locked at 0.612 V with 583 MHz/V (the model's openloop line of that run's params.txt), where the
former search ended at a band higher on its control range with less oscillator gain. The loop gain
there is the detector's: Kpd 3.90 uA/ps at fast against 2.41 at typ in the same run, the
track-and-hold factor's spread over the corners (notes/sspd-detector-gain-slow.md). R1 cannot
centre both corners: typ's 41.9 MHz would fall to about 30 at fast's 50.

**Fix.** Not made: it needs the detector's gain to hold over the corners (the sampler's switches
driven harder at slow, so its spread narrows, then the filter re-centred), which is a redraw of the
sampler. The row stands in signoff/pending with its figure.
