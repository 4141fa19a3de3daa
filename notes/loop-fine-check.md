# Loop bench checked at 200 steps a cycle (make loop-fine)

**What was run.** `make loop-fine` at typ: benches/loop.sh through scripts/loop-by-hand with
LOOP_STEP_PS=0.3125 (200 steps a 16 GHz cycle), run folder build/sim/loop-fine, started 07:05 on
2026-12-19, about 8300 s of one core. The leaf blocks' device lines in its netlist are those of
commit d3c5ab9, the commit of the recorded CI run (compared line by line, comments left out); the
deck differs from the bench's only in the step and in the solver (the bench adds KLU, which moved
tp and vctl by under 32 and 1.4 uV over a 1.5 ns test, benches/loop.sp). The presets are the
bench's own, made at 1.25 ps. The bench script stopped with a shell error after ngspice had
finished, since benches/loop.sh was edited while it ran (notes/loop-step-presets.md); the figures
below are sspll-measure's, run by hand on the run's loop.txt with the bench's command line.

**Result, schematic, typ** (the bench at 1.25 ps in the CI run of commit d3c5ab9 beside it):

| figure | 0.3125 ps (loop-fine) | 1.25 ps (bench) |
|---|---|---|
| lock_ppm | 0.91 | 2.81 |
| spur_dbc | -46.43 | -46.50 |
| phase_err0_ps | 13.18 | 12.74 |
| phase_dev_ps | 0.011 | 0.062 |
| settle_ns | 18 | 24 |
| power_mw | 33.89 | 33.89 |
| mean vctl over the final 40 ns | 0.7103 V | 0.7353 V |
| vctl tone at 500 MHz / 32 GHz | 5.43 / 12.59 mV | 5.66 / 12.71 mV |

**Reading.** The spur differs by 0.07 dB, inside the 2 dB that would call for the bench to follow
the finer step: the bench's 50 steps a cycle serve the spur row. Both lock figures are a fraction
of the 20 ppm limit. At the finer step the oscillator runs about 1400 ppm faster at the same vctl
(trap's phase error shrinks with the step) and locks 25 mV lower, so the bench's preset of
0.736 V, made at 1.25 ps, is a frequency step as well as a phase step at 0.3125 ps; the run still
settled, and its residual over the final 20 cycles is smaller. Why it is smaller was not looked
into. The lock timing moved by 0.15 ps (50.60 against 50.75 ps, scripts/loop-timing). The presets belong to the
bench's own step, as notes/loop-step-presets.md says.
