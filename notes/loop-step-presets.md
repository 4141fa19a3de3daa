# Loop bench: presets made at one time step are wrong at another

**What failed.** The loop bench moved from 0.3125 ps (200 steps a 16 GHz cycle) to 1.25 ps
(50 steps), the step that a frequency figure needs, at a quarter of the cost. Run with the
presets of the 0.3125 ps bench (benches/loop.sh of commit 6911e72's CI run: typ band 8 at
0.708 V, delay 490 ps; slow band 4 at 0.588 V, 500 ps; fast band 12 at 0.613 V, 498 ps), and
with control voltages from pump-off runs at 1.25 ps, 24-cycle runs of the whole deck
(scripts/loop-by-hand, build/me/cl24-typ, -slow, -fast, schematic, before the hdiv4 loads) started
24.4 / 27.3 / 15.4 ps off lock at typ / slow / fast, not the 12 ps aimed at, and a 50-cycle run at
slow with a delay of 517 ps (build/me/cl50-slow) started only 10.6 ps off, 0.6 ps from the bench's
10 ps check.

**Causes.**
1. Trap's phase error at 1.25 ps lowers the free-running frequency by about 1400 ppm against
   0.3125 ps, so every control-voltage preset made at 0.3125 ps is some 20 to 30 mV off at 1.25 ps
   (pump-off runs of scripts/loop-presets at 1.25 ps, build/me/presets-typ, -slow, -fast: 16.0 GHz
   at 0.7336 / 0.6124 / 0.6446 V, Kvco 657 / 695 / 555 MHz/V).
2. The 24-cycle runs used the delays still in benches/loop.sh, those of the first CI run, which
   put the first edge about 25 ps off (notes/loop-lock-tail.md: the corrected delays had been
   checked over 6 cycles but not written into the bench); the 517 ps of the 50-cycle slow run was
   worked out from those runs as if they had used the corrected 477 ps. The reference's
   mid-level at the ref node comes 25.3 ps after the source's PWL edge starts, at every delay
   tried (the delay scan below). The lock timing itself (crossing after the ref node's
   mid-level, once settled) barely moves with the step: 50.74 / 37.76 / 17.02 ps at 1.25 ps
   against about 50.5 / 37.5 / 16.9 ps at 0.3125 ps.

**Fix.** Presets made at the bench's own step and with its own measurement
(scripts/loop-timing reads the same edge-to-crossing time that sspll-measure's phase tracking
does): the control voltage is the mean vctl of a settled 1.25 ps run (typ 0.736 V, slow 0.612 V
after 50 cycles, build/me/cl50-typ and -slow; fast 0.648 V after 24 cycles); the delay from a scan
of pump-off runs of 2 cycles at delays of 470 to 530 ps (build/me/scan; timing at the first
edge 32.05 / 32.32 / 30.61 ps at 470 ps, falling 1 ps a ps), set to put the oscillator 12.5 ps early
of its lock timing: 464 / 477 / 496 ps. Any change of the oscillator, its loads or the step needs
the presets made again (scripts/loop-presets, scripts/loop-timing).

**Run length.** With those starts the 50-cycle runs at 1.25 ps (final 20 measured) gave lock_ppm
1.50 at typ (13.9 ps start) and 2.89 at slow (10.6 ps start), spur -46.7 / -46.6 dBc
(build/me/cl50-typ, -slow; schematic, the lpf capacitors 6 % small, notes/lpf-cap-value.md): a
quarter of the 20 ppm limit or less, as the behavioural loop's 3.4 ppm at 50 cycles foretold
(notes/loop-lock-tail.md); 43 cycles would leave about 8.5 ppm, too near half the limit.

**Final presets, run.** benches/loop.sh as committed (typ band 8, 0.736 V, 464 ps; slow band 4,
0.612 V, 477 ps; fast band 12, 0.648 V, 496 ps; 50 cycles at 1.25 ps), on the circuits with the
hdiv4 loads, the split div2 and cmlbuf and the lpf capacitors at their design values, run by
scripts/loop-by-hand at each corner (build/me/final-typ, -slow, -fast, schematic): starting error
12.7 / 12.5 / 12.4 ps, lock_ppm 2.81 / 4.66 / 2.00, spur_dbc -46.5 / -46.4 / -45.3, phase_dev_ps
0.06 / 0.11 / 0.04, settle_ns 24 / 30 / 26, power 33.9 / 31.6 / 40.9 mW. (The script itself stopped
with a shell error after ngspice had finished, because benches/loop.sh was edited while the runs
were going and bash reads a script as it runs; the figures above are sspll-measure's, run by hand
on each run's loop.txt with the bench's own command line. Edit a bench script only when none of
its runs is going, as notes/pfd-bench-script-edit.md says.)
