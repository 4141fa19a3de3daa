# Agreement: the model answered the phase step about twice as fast as the transistors

**What failed.** The first comparison of the loop model with the closed loop on transistors at typ
(band 8, vctl 0.736 V, 13.2 ps early at the first edge) gave step_err_pct = 53.6 %, against the
specification's 20 %. Transistors: a 24-cycle run of the loop bench (scripts/loop-by-hand with
LOOP_CYCLES=24, run build/h2-agree/loop-typ-c24, schematic), per-edge errors by
`sspll-measure loop --edges` over a 12-cycle window. Model: `sspll-model step` on a parameter file
assembled by hand (build/h2-agree/test-typ-static.params: the sampler's entries from a first
version of benches/sspd-char.sh, one timing a copy from the operating point, 1.2 V peak
differential at the pins, run build/h2-agree/sspdchar-typ-1; band 8 as a straight line through
16.0 GHz at 0.7336 V with 657 MHz/V, the loop bench's pump-off presets at its 1.25 ps step; the
other scalars from tests/cases/model/good.params). The model's error moved 3.9 ps at the first
edge, the transistors' 0.5 ps; the largest difference, 7.0 ps, came at edge 3.

**Causes, each with the run that showed it.**
1. The sampler starts from its DC operating point, and so does every block of the loop bench; its
   coupling, bias and pump nodes reach their periodic state only over several reference cycles.
   One sampler copy held at the loop's first timing (38.2 ps, 12.1 ps early of lock), from the
   operating point, delivered -1.6, -16.4, -20.7, -22.4, -23.2, -23.7 uA in its first six cycles,
   against -23.8 uA settled: 7, 69, 87, 94, 97 and 99 % (build/h2-agree/startup-typ, the deck of
   benches/sspdchar/startup.sh). The transistor loop's first pump pulse is almost empty, which is
   the 0.5 ps against 3.9 ps at the first edge. A copy held at one timing also moves its zero
   crossing from 44.7 ps (cycle 2) and 47.0 ps (cycle 3) towards 50.3 ps settled
   (build/h2-agree/sspdchar-typ-s2), so a table taken from the operating point after 2 to 5 cycles
   is wrong as well (the first version read 50.2 ps after 5 cycles).
2. The tank swings 1.03 V peak differential in the loop at typ (the final 10 ns of
   build/h2-agree/loop-typ-c24), not the 1.2 V of the gain bench: Kpd falls from 3.47 to 2.57 uA/ps
   (sspd-char at 1.04 V, build/h2-agree/sspdwalk-typ-1).
3. Left after those two: the transistors' oscillator seemed to follow vctl with a lag (but see
   "The lag, traced" below: it is not the oscillator's own). Per reference cycle
   of the same run, its mean frequency against the mean vctl fits a static 556 MHz/V with 0.95 MHz
   rms, and a gain of 575 MHz/V of which 0.33 acts at once and the rest through a 1.5 ns lag with
   0.39 MHz rms (build/h2-agree/kvco-dyn.py on loop-typ-c24). The varactors' gates sit behind
   9.8 kohm and 290 fF (2.9 ns, vco.spice), and vctl carries loads that lpf_c2 leaves out (the
   varactors, both pumps' outputs, the wire). The model's oscillator is static in vctl, F_b(v).

4. The parameter file's band comes from the oscillator bench at its 1 ps step, the transistor
   loop from a 1.25 ps step, whose trap phase error lowers the frequency: band 8 gives 16.0 GHz at
   0.7049 V in a parameter file of benches/model-params.sh (build/h1-params/run5-typ/
   params-typ.txt) and near 0.736 V in the loop bench. From the preset vctl itself the model
   starts 1273 ppm fast and reads 42.1 % on loop-typ-c24 (with the start-up fractions); from its
   own lock voltage plus the preset's offset from the transistors' settled vctl (+0.2 mV) it reads
   15.8 % (largest difference 2.1 ps at edge 4). The bench starts the model that way and prints
   the other figure as context.

**What was done.** benches/sspd-char.sh now walks the timing away from a settled lock (8 lead-in
cycles, then one step a cycle in both directions, two copies) at the loop's tank amplitude, and
the loop bench runs benches/sspdchar/startup.sh beside the transistor run and passes the
sampler's start-up fractions to `sspll-model step --sspd-startup-file`, which takes only that part
of each of the first six pulses (an external current, since the core has no such parameter). On
the same transistor run and the hand-assembled file with the walked table (build/h2-agree/
test-typ-walk.params): 44.5 % with a settled sampler from the first edge, 12.3 % with the start-up
fractions (largest difference 1.6 ps at edge 4). With the parameter file that the bench itself made
(benches/model-params.sh --bands 8 inside the 50-cycle run build/h2-agree/signoff-loop-typ) on the
same 24-cycle transistor run: 15.9 % (largest difference 2.1 ps at edge 4, transistors slower).
On the 50-cycle run itself (12.7 ps early at the first edge, window of 20 cycles) the same
commands give 17.0 % (2.17 ps at edge 4); the run, made with the script before the model started
from its own lock voltage, printed 44.3 % (from the preset vctl itself), and 47.9 % comes with a
sampler settled from the first edge. What is left is cause 3: the transistors are still slower at
edges 2 to 6 (2.17 ps behind at edge 4), overshoot alike (1.83 ps against 1.98 ps, both at edge
9), and settle faster after it (0.35 ps against 1.08 ps at edge 16). Per-edge files:
build/h2-agree/signoff-loop-typ/spec/loop/typ/edges.txt and build/h2-agree/typ50-model-step.txt.
At fast, a 16-cycle run of the bench as it stands (build/h2-agree/loop-fast-c16; window of 8
cycles, not settled): 16.7 % (2.37 ps at edge 4), 75.6 % from the preset vctl itself (1716 ppm
fast), 39.6 % with a settled sampler. At slow, a 16-cycle transistor run (build/h2-agree/
loop-slow-c16, window of 8 cycles; the bench's own parameter run failed there, since
benches/model-params.sh was being changed while it read it) with a file assembled by hand
(build/h2-agree/test-slow.params: build/h1-params/final-slow/params-slow.txt with the sampler's
entries of build/h2-agree/sspdchar-slow, start-up from build/h2-agree/startup-slow): 23.4 %, over
the limit (3.33 ps at edge 2: the model's first pulse pushes the wrong way, since the start-up
copy's first cycle gave +8.2 uA where the settled sampler gives -17 uA, and the transistors'
did not); 22.5 % with a settled sampler. Not traced further.

**Not done (then).** The core has no sampler start-up and no oscillator lag: either belongs in
src/model/loop.cpp (a start-up parameter of the sampler, or a bench that lets the sampler settle
before its first pulse, which needs new delay presets; and a first-order lag on part of the
oscillator's gain, measured on the oscillator bench). lpf_c2 is the block's capacitor alone.

**The figures of the first whole run.** The clean-clone CI run of commit 1c1e111 (the bench as it
stands, 50 cycles at every corner, R1 at 2749 ohm typ) printed step_err_pct = 17.51 / 29.74 / 12.53 %
at typ / slow / fast: over the specification's 20 % at slow. At slow the largest difference is
3.74 ps at edge 2 (model -13.09 ps, transistors -9.36 ps, against a starting error of -12.57 ps):
the start-up run's first fraction is -0.48 of the settled current there, so the model's first pulse
pushes the wrong way while the transistors' does not; with a sampler settled from the first edge
the same run reads 30.35 %, and from the preset vctl itself 75.07 %. Row agreement stays pending at
slow; the two causes above (the sampler's start-up as the model takes it, and the oscillator's lag
behind vctl) are the next things to model.

**With the drawn sampler.** The loop bench on the extracted sampler (`signoff sim
signoff/sspll.toml loop --corner CORNER`, by hand on the working tree of the commit that brought
the drawn sampler in) reads 25.07 % at typ: the largest difference is 3.65 ps at edge 4, model
-2.04 ps against transistors -5.68 ps, from a starting error of -14.54 ps. At slow the bench's
agreement step stopped on the model's plausibility bound for the start-up fractions: the drawn
sampler's first cycle gives -0.82 of the settled current, and the bound was -0.5. The bound is now
+-2 (src/tools/model/step.cpp says why), and the same step on that run's files reads 43.01 % at
slow: 6.38 ps at edge 3, model -14.76 ps against transistors -8.38 ps, from a starting error of
-14.83 ps. The model's first pulses, taken from the start-up fractions, push the wrong way
for longer than the transistors' do. At fast the same step reads 10.77 % (1.72 ps at edge 7),
with the parameter run redone by hand on that run's netlist (notes/params-pipefail-grep.md).
Row agreement stays pending, for the same two causes.

**The lag, traced.** The fit of cause 3 (a third of Kvco at once, the rest through 1.5 ns) came
from closed-loop cycle means during the start-up and is not the oscillator's own: a 20 mV step of
vctl from a stiff source at typ, band 8, on the osc bench's loads moved the frequency 97 % of the
way within the first nanosecond, the varactor gates' mean following vctl by 12 % (2.3 mV). What
the model left out lies on the vctl node and in the pump:
- **vctl's load besides the filter.** lpf_c2 is the filter block's own capacitor (325 fF at typ,
  benches/params/lpf.sp), but vctl also carries the varactors (source and drain on vctl, their
  gates behind 253 fF of coupling and 9.8 kohm), both pumps' outputs and the 26 fF wire of
  sspll.spice. Measured on the whole loop deck with a source in place of the filter (the
  oscillator running on band 8, the reference and the pulser running, the pump off, vctl stepped
  by 10 mV and by 20 mV at 4 ns; the charge the source delivers over the step, averaged over whole
  oscillator periods, benches/params/vctl-load.awk): 195 fF and 194 fF at typ (runs
  build/vload-typ, by hand, and build/t1/typ/agree, the bench's own deck in a short development
  run), flat from 0.1 to 2.5 ns after the step (192 to 197 fF
  by half-nanosecond; 1.3 fF rms between periods before it): a capacitance, with no lag of its
  own. C2 is 60 % larger than the model had it, which moves the filter's pole R1 C1 C2 / (C1 + C2)
  from about 185 to 120 MHz at typ. The loop bench now measures it at each corner
  (benches/params/vctl-load.sp, in its side run) and gives the model lpf_c2 plus that load
  (sspll-model step --vctl-load-f).
- **The pump pulse's centroid.** The model delivers the pump current as a square pulse from
  sspd_t_sample + sspd_td (307 ps after the edge at typ) for sspd_tp (417 ps): centroid 516 ps
  after the reference edge. The transistor pump's current, from the deck of benches/sspd-char.sh
  at typ with its ammeter current written out (run build/pc-typ, schematic netlist with the
  extracted sampler), less that of a cycle at the lock timing (which removes the part that does
  not depend on the timing: the pulser's and the switches' charge), starts about 400 ps after the
  edge, peaks from 600 to 800 ps, has half its charge by 800 ps and about 15 % after 1 ns: its
  centroid is 808 ps after the edge (802 to 808 ps for timings of 5 to 15 ps from lock), 292 ps
  later than the model's. The pump's mirrors (their diode loads' gate capacitance) spread the
  current past the pulse. In the model a later charge leaves less of the cycle for the changed
  frequency to act before the next edge (1192 ps against 1484 ps), so the transistors answer the
  first edges of a step more slowly. The model has no parameter for it; `sspll-model step
  --x-td-ps 292` (a diagnostic) shows what it does, and the loop bench's notes give that figure.
- On the loop model's own 12 ps step at typ (tests/cases/model/params-typ.txt), the load moves the
  error by up to 0.4 ps (edge 6 to 9) and the later centroid by 0.2 ps more: the two together are
  about 5 % of the step, in the direction the transistors were seen to go.

**The shape changed.** Since the start-up from the operating point (the sampler's first pulses,
cause 1) set most of the difference on the start from the preset, the loop bench now compares the
model with the transistors on a reference phase step once the loop has settled
(notes/loop-agreement-step.md); the start-up fractions (benches/sspdchar/startup.sh and
sspll-model step --sspd-startup-file) are gone.
