# The kicked oscillator deck stopped on a breakpoint off its step grid

## What failed
In a scratch run of the bench model at slow (`signoff sim signoff/sspll.toml model --corner slow`,
2026-12-22), benches/model-noise.sh stopped on its kicked transient, osc_isf:

    doAnalyses: TRAN:  Timestep too small; time = 3.41025e-09, timestep = 3.90625e-25:
    trouble with node "vvc#branch"

The failing time is the first corner of the third kick's current pulse (3.410249 ns). Each kick
was a PWL pulse with 0.2 ps ramps and 0.8 ps at full height. Its four corners fell wherever the
oscillator's measured period put them, between the deck's fixed 0.3125 ps time points.

- The same deck at vctl 0.6357 V finished. At 0.6358 V (this run's lock voltage) and at 0.6359 V
  (the committed files' before this run) it stopped the same way. The kicks' times come from the
  measured period, so they differ from run to run by a hair.
- The failure depends on where the corners land, not on the circuit. It would have stopped any
  run whose times happened to fall so.

## The fix
In benches/model-noise.sh, the first kick's time and the kicks' spacing are now rounded to the
step grid (multiples of 0.3125 ps). Each pulse is a trapezoid whose four corners lie on that grid:
one step to rise, two at full height, one to fall. Its height is 4.27 mA, so that it holds the
same QK = 4 fC.

- The rounding moves a kick by at most half a step, 0.16 ps (0.9 degrees of a 16 GHz cycle), from
  the ideal spacing. The reader takes the rounded times, so each kick's phase is the one it had.
- The spacing still steps the kicks through about 1.25 cycles. The reader's check of the
  coverage, no gap wider than 3/24 of a cycle, stands.
- Checked on that run's decks (scratch copies with the new kicks, the circuits as they were): at
  slow with vctl 0.6357, 0.6358 and 0.6359 V, and at typ and fast, each deck finished with no
  error.
- The jitter figures of this fix come from the next run of the bench model. The slow run above was
  not repeated: its parameter file had been written before the noise part, and stands as the
  committed tests/cases/model/params-slow.txt.
