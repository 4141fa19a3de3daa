# The closed-loop transistor run was too slow to finish in CI

**What failed.** The first whole transistor deck of the loop (616 MOS, 50 npn13G2) ran at about
20 ms of CPU a time point at the bench's 0.3125 ps step (200 steps an oscillator cycle, trap): 140 ns
of reference (a settling run, a 12 ps reference step and a 40 ns window) would have taken about
2.5 hours at one corner, past the bench's time-out.

**Cause.** The cost goes with the number of devices: a sg13_lv MOS (PSP 103 through OSDI) costs
about 6 to 7 us a Newton iteration, an npn13G2 about 4 us, an rppd about 1 us, at about 3.3
iterations a time point (short runs of the deck at typ, timed by their log). Blocks that sit still
with the helper off cost as much as those that switch. KLU and looser tolerances gave no gain.
`retime` alone was 216 MOS of kit flip-flops; the run was also three times longer than needed.

**Fix.** `retime` was rewritten with the project's own transistor flops (78 MOS; the pfd keeps its
kit flip-flops, as the blocks page asks), the div2 and cmlbuf parallel transistors were merged into
single instances with Nx, and the bench no longer locks first and then steps the reference: the
oscillator starts with a phase error against the first reference edge, and the run is 33 reference
cycles (13 to settle, the final 20 measured). 478 MOS remain. A 33-cycle run at typ still took
78 minutes of CPU (about 22 ms a time point over 213 000 points), so the bench's time-out is
110 minutes and CI takes well over its 30-minute aim; signoff runs the three corners side by side.
Still open: trimming the helper path's device count (cml2cmos, tspc16, pfd, fllcp and retime are
319 of the 478 MOS and sit still during the run) and the matrix cost, which was not measured apart.

**Later.** The bench now runs at 1.25 ps (50 steps a cycle, the step a frequency figure needs) for
50 reference cycles, with KLU (benches/loop.sp says why), and the helper path changed (hdiv4 twice,
37 npn13G2 each, tspc4, the pfd with its inputs divided by 4). In the clean-clone CI run of commit
d3c5ab9 a corner took 29 to 34 minutes of wall time, one core each; `make loop-fine` runs the same
deck at 0.3125 ps, some three to four times the bench's cost.

**The reference-step shape.** The bench now runs 60 reference cycles (a start from the preset, a
12 ps reference step at edge 16, 24 cycles for its response, the 20-cycle window:
notes/loop-agreement-step.md). Profile of its ngspice run from `rusage all` at the end of the
deck (runs build/loop-typ, -slow, -fast of `signoff sim`, three corners side by side on a machine
loaded with 16 to 18 processes on 8 cores; ngspice's own timings there count elapsed time, about
1.6 times the process's CPU time): 97 206 / 97 314 / 97 231 time points for the nominal 96 000 of
120 ns at 1.25 ps (the reference PWL's 240 breakpoints add 1.3 %), 3.6 / 3.5 / 3.9 Newton
iterations a point; of the transient's time the device load takes 86 %, the factorisation 6 %,
truncation-error checks 3 %, the solve 2 %. So the cost is the devices' evaluation a Newton
iteration, as the first paragraph found; no option of the run (output, breakpoints, solver) holds
a share worth cutting without changing the transistors' numbers, and only the count of cycles
sets it. What the cycles are for: the step comes after the start's overshoot has decayed (it had
not quite at typ and slow at edge 16, 2.2 and 1.9 ps), and lock_ppm after the step is the loop's
slow tail: fewer cycles after the step raise it (14.2 ppm at typ with 24).
