# sspd bench: each copy on its own pulser, and how it compares with the bench model

**What changed.** The bench of the row detector_gain (signoff/sspd.toml) clocked its eight copies
of the extracted sspd from sources with the typical pulser's edges at every corner, on a 1.2 V
peak differential tank, vctl at 0.6 V; it read 3.404 / 2.347 / 4.611 uA/ps (typ / slow / fast).
It is now a command bench (benches/sspd.sh around benches/sspd.sp): each copy has its own pulser
and bias block from one ideal 500 MHz reference through 50 ohm, the macro's loads, the bench
model's tank drive at the corner's amplitude (benches/corners.sh corner_amp) and vctl at the
corner's preset lock voltage (corner_vctl); the slope on the bench model's definition (dt from the
ref pin's mid-level rise to the pins' next rising zero crossing, the mean current over a
reference cycle, the bracketing pair).

**Measured** (extracted layout; `signoff sim signoff/sspd.toml sspd --corner C --out
build/hb/final-C`; the bench model's sampler characteristic, benches/sspd-char.sh, run by hand
on the same header and extracted netlist in build/hb/char-C, read the figures of the recorded
clean-clone CI run to the digit):

| corner | this bench, kpd_ua_ps | bench model, Kpd at lock (bracketing pair) | bench vs model | a pair held 20 cycles (build/hb/long-C) | vs model |
|---|---|---|---|---|---|
| typ | 2.5710 | 2.338 | +10.0 % | 2.626 | +12.3 % |
| slow | 1.5247 | 1.503 | +1.4 % | 1.535 | +2.1 % |
| fast | 4.3190 | 4.056 | +6.5 % | 4.455 | +9.8 % |

**Why the bench and the model differ, and what the bench does about each cause** (every run here
on the extracted layout, at typ unless named):
- The sine's start. A sine source started at its phase at t = 0 (as the former bench's and the
  model's copies start) puts the pins' instantaneous difference, up to 2 x corner_amp, on the
  coupling capacitors in the operating point; it decays over about 4 ns (run build/hb/exp1, four
  copies held 20 cycles at typ: 0.198 V across sp - sn in cycle 1, 2.8 mV in cycle 10, the mean
  current still moving 0.39 uA from cycle 10 to 11). The bench's sine starts at its rising zero
  crossing (td), so the operating point sees vddh on both pins: 11 mV across sp - sn in cycle 1,
  under 2 mV from cycle 5 (run build/hb/exp3). This was the fix; it moves the model's own figure
  little (its lead-in is 10 cycles: a copy of sspd-char.sh with the same start read 2.370 against
  2.338 uA/ps at typ, its lead-in's last two cycles 0.60 % apart against 2.04 %,
  build/hb/charx-z).
- What remains is the model's walk, not the bench. sspd-char.sh holds its copies at the lead-in
  timing (corner_lock_ps) for 10 cycles and then moves them 2.5 ps a reference cycle; each point
  is read one cycle after its step. The sampler answers a step in timing over two to three
  cycles: a copy held at 54.6 ps and stepped by +2.5 ps after cycle 13 read 0.80, 0.96, 0.98 and
  0.99 of the settled slope in the four cycles after the step (run build/hb/exp2, against a copy
  held at the new timing from the start). So the model's slope between two walk points is lower
  the fewer steps they lie from the lead-in: the bracketing pair is the walk's first and second
  step at typ (lead-in 49.46 ps, lock 54.62 ps), its second and third at fast and its third and
  fourth at slow, and the differences above fall in that order. With the lead-in at the lock
  point (a copy of sspd-char.sh with 54.1 ps in place of corner_lock_ps) the model read 2.300
  uA/ps at typ (build/hb/charx-g), 2.236 with the zero-crossing start as well (build/hb/charx-zg).
  The bench's copies each stay at one timing, so it reads the settled slope that a loop near lock
  (its timing moving over many reference cycles) sees; its cycle 5 reads 0.8 to 2.6 % below a
  pair held for 20 cycles (runs build/hb/long-C).
- Amplitude and vctl: the same as the model's (pins 1031.7 / 1008.7 / 1255.9 mV against its
  1032.7 / 1010.1 / 1257.6 mV; the same corner_vctl). The lock point reads about 1 ps earlier
  than the model's (53.60 / 44.78 / 20.59 against 54.62 / 45.50 / 21.60 ps): the model's upward
  walk reads late in its own direction (benches/sspd-char.sh's header).

**Against the former bench** (3.404 / 2.347 / 4.611 uA/ps) the slope falls by 24 / 35 / 6 % at
typ / slow / fast: the corner's own pulser edges (trkb's turn-off edge 73 / 54 / 41 ps at slow /
typ / fast, where the former sources had one edge at every corner), the loop's amplitude (1.03 /
1.01 / 1.26 V peak differential against 1.2 V), the corner's vctl and the drive through 30 ohm in
place of the coil's model, together; they were not run apart.

**Cost.** 162.5 / 153.2 / 162.2 CPU-s at typ / slow / fast (the three side by side on a machine
shared with other runs); the former deck took 110.2 s at typ and 123.4 s at fast in the same hour
(build/hb/old-typ, -fast), so 1.3 to 1.5 times as much: each copy now carries its pulser, its bias
block and the lock detector's loads, and pass 1, nine such copies over three cycles, is three
quarters of the run. Tried and not kept: one bias block shared by the copies through copies of its
current (build/hb/sb-typ: the same slope, 158 against 156 s), KLU for pass 1 (11 % less CPU on
pass 1, the currents within 0.05 %, build/hb/klu-klu against build/hb/klu-plain; not taken for
the operating points that KLU has failed elsewhere, notes/loop-op-klu.md). No least-squares slope
is printed: the fine pass holds two timings, and pass 1's lie in other cycles.
