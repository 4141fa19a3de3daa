# Loop presets made again for the drawn sampler

(Moved here from the header of benches/loop.sh; the presets themselves now stand in
benches/corners.sh.)

**What failed.** With the drawn sampler (its extracted layout) in the loop, the presets of the
schematic (0.736 / 0.612 / 0.648 V at typ / slow / fast, the mean vctl of settled closed-loop runs
on the schematic, within 3 mV of its pump-off runs) left the preset bands 48 / 54 / 52 MHz low:
the drawn sampler loads the tank more than the schematic's estimates did.

**Fix.** The control voltage at which the preset band reaches 16.0 GHz in the pump-off runs of
scripts/loop-presets (4 cycles, two control voltages, the sampler clocked), at the bench's 1.25 ps
step: 0.8207 / 0.6956 / 0.7331 V with 573 / 647 / 587 MHz/V (run folders
build/sim/presets-x-CORNER). The band codes (8 / 4 / 12) were not chosen again: at typ band 8 now
reaches 16 GHz at 0.82 V, still inside the control range of 0.25 to 0.95 V.
The delays: the oscillator's timing at the first reference edge falls 1 ps for each ps of delay;
the pump-off runs gave 40.05 / 27.22 / 6.40 ps at delays 464 / 477 / 496 ps at the earlier
voltages, about 1.5 ps less at the new ones (computed from the higher frequency over the 0.47 to
0.5 ns before the first edge). The lock timing estimate: the schematic's settled lock timing
(50.74 / 37.76 / 17.02 ps, closed-loop runs at 1.25 ps) moved by the drawn sampler's shift of the
detector's lock point on its own bench (-1.28 / -1.13 / -1.35 ps, notes/sspd-extraction.md):
49.5 / 36.6 / 15.7 ps. Delays of 466 / 478 / 498 ps were to put the oscillator about 12.5 / 12.0 /
12.8 ps early of it.

**Runs.** The loop bench on the drawn sampler (signoff sim, by hand, on the working tree of the
commit that brought it in) read a starting error of 14.54 / 14.83 / 15.96 ps, since the settled lock
timing came out later than the estimate (52.35 / 40.69 / 17.56 ps): still 4.5 ps or more above the
bench's 10 ps check; each locked (9.4 / 7.8 / 3.1 ppm).
