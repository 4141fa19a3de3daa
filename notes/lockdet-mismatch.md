# Lock detector under mismatch: the pump's null outside the window

## What failed
A loop settles where the sampler's pump delivers no net charge a reference cycle. The lock
detector's window was centred on the held zero crossing of its own replica track-and-hold, apart
from the sampler and its pump. No bench had run the two together under mismatch: the lock
detector's windows came from nominal devices only (its parameter deck and its front-end walks),
and the closed loops run nominal devices.

The bench that shows it, benches/lockdet/mm.sh (configuration benches/lockdet/mm.toml, make
lockdet-mm), puts the drawn sampler's extraction beside the lock detector's front end and first
flops on their pulser and bias block. The tank is a 16 GHz sine through 30 ohm at the loop's
amplitude. An ideal servo in the bench moves the tank's timing by each cycle's charge, so that
every part is read at its own settled pump null, at vctl 0.35 and 0.70 V. The window's edges
come from walks of 1 ps a reference edge from that null.

The circuits of commit e3b24b7 at slow, run with `signoff sim benches/lockdet/mm.toml lockdet_mm
--corner slow` on a scratch copy of that commit with the bench added (2026-12-22; folder not
kept). The nominal devices and seeds 1 to 10, times in ps:

| part | out | null at 0.35 V | null at 0.70 V | edge lo | edge hi | margin | width |
|---|---|---|---|---|---|---|---|
| nominal | 0 | 35.416 | 38.216 | 33.652 | 42.651 | 1.764 | 8.999 |
| 1 | 0 | 36.529 | 39.255 | 33.700 | 42.699 | 2.829 | 8.999 |
| 2 | 0 | 36.347 | 39.068 | 34.513 | 44.513 | 1.834 | 10.000 |
| 3 | 0 | 32.109 | 34.779 | 31.238 | 41.240 | 0.871 | 10.002 |
| 4 | 0 | 44.587 | 47.423 | 40.835 | 53.835 | 3.752 | 13.000 |
| 5 | - | | | | beyond +8 | | over 16 |
| 6 | 4 | 32.581 | 35.226 | 32.679 | 37.680 | -0.098 | 5.001 |
| 7 | 4 | 35.542 | 38.247 | 35.694 | 41.695 | -0.152 | 6.001 |
| 8 | 0 | 40.627 | 43.447 | 38.885 | 47.883 | 1.742 | 8.998 |
| 9 | - | | | | beyond +8 | | over 16 |
| 10 | - | | | beyond -8 | | | over 16 |

- Samples 6 and 7: the pump's null at 0.35 V lies 0.10 and 0.15 ps below the window's lower edge.
  All 4 reads counted there are out of the window, so such a part never declares lock.
- Samples 5, 9 and 10: one edge lies more than 8 ps from the null (the walk's reach then). Those
  windows are wider than 16 ps, beyond what the certificate's 80 reads bound under 20 ppm.
- The null moves 2.7 to 2.9 ps between 0.35 and 0.70 V on every part. The window does not move
  with vctl: the lock detector sees the tank, not the pump. Nominal devices at slow read the null
  at 35.34 / 36.14 / 36.83 / 37.33 / 37.84 ps for 0.35 / 0.45 / 0.55 / 0.625 / 0.70 V. Those came
  from the bench's first version (a continuous servo, 1.25 ps steps, 1 ps walks), with the window
  fixed within +-0.5 ps.

## Which devices move the window against the null
Each variant gave mismatch only to some devices: the kit's instance parameter mm_ok = 0 on every
other one, set in scratch copies of the netlist. The bench's first version ran at slow, vctl
0.625 V, with 0.5 ps walks. Nominal edges -3.39 / +5.61 ps from the null. Each entry is
(lower, upper) edge moved, in ps, for seeds 1, 2, 3 (- where not run):

| mismatch only in | seed 1 | seed 2 | seed 3 |
|---|---|---|---|
| the lock detector (front end and comparators) | -2.5, -3.5 | -0.5, -0.5 | upper beyond +2.3 |
| its two comparators (sarm) | +1.0, 0 | -0.5, +2.0 | lower beyond -4.7 |
| its replica track-and-hold, drivers and divider | +0.5, +0.5 | - | +0.5, +1.5 |
| its window reference | 0, 0 | - | 0, 0 |
| the sampler's track-and-hold and drivers | - | -1.0, -0.5 | -1.0, -0.5 |
| the sampler's pump | 0, +0.5 | -0.5, 0 | -0.5, 0 |

The comparators carry most of it. A scratch deck of one comparator on ideal inputs at slow swept
its input up and down across each threshold (2 to 5 mV steps, 500 MHz clock of 613 ps). Seeds
1 to 16 put its thresholds 30 to 50 mV rms from the nominal +-62 mV. With mismatch on one device
at a time (8 seeds each), the rms shift was:
- 33 mV for a latch nmos n5 or n6 (1 / 0.13 um);
- 11.2 mV for an input on the held node and 8.8 mV for an input on the window reference;
- 2.8 mV for a latch pmos, and 1.4 to 2.1 mV for a reset device or the tail.

A 10 mV offset on one device's gate moved the threshold by 20 mV for n5, 12 mV for the held
input, 8 mV for the reference input and 4 mV for the latch pmos. Nothing moved for the reset
devices or the tail. Each side's current is shared by the signal input and the reference input,
so the inputs give little gain before the latch decides. A latch nmos's mismatch then reaches the
input doubled. Its length, 0.13 um, also gives its 2 nm length mismatch a large share.

## Attempts
1. **The comparator resized and the window re-centred.** This is the present design.
   - The comparator: latch nmos 3 / 0.26 um, tail 1.5 um.
     - Alone on ideal inputs it scattered 16.6 mV rms over 5 seeds against 35 to 50 mV before.
     - It decided within 361 ps of its clock's source edge at slow, against 667 ps before.
   - The drivers: 0.75 of the main drivers' ratio, against 0.7. That moved the window about 1 ps
     earlier against the null, so that its centre lies within 0.35 ps of the two nulls' mean at
     every corner.
   - The mismatch run of this version: `make lockdet-mm` on commit b6b23a3, 2026-12-22, recorded
     in doc/tables/lockdet-mm.txt. Over the nominal devices and 10 samples at each corner:
     - 0 reads out of the window at every part's null, at both control voltages;
     - the least margin 0.853 ps (slow, sample 3), with 2.706 / 2.394 ps at typ / fast, against
       3.494 / 2.751 / 3.343 ps nominal at typ / slow / fast;
     - widths 7.0 to 13.0 ps: 13.0 at slow sample 9, 12.0 at typ and fast sample 9. Nominal 9.0 /
       9.0 / 8.0 ps.
   - A scratch run of the same circuits with walks of 8 ps (the bench's version before, 2026-12-22)
     read every part alike to 0.003 ps but one. At fast sample 2 the lower edge came 1 ps later
     (margin 2.369, width 7.0 ps). The walk earlier begins after the walk later, so its first reads
     carry a memory of where that walk ended. An edge read 1 ps apart by two walks is within the
     bench's +-0.5 ps an edge only by a hair.
   - The remaining spread is about 1.3 ps an edge at slow. Its parts, by the split runs: the
     comparators about 0.9 ps, the replica's own track-and-hold about 0.7 ps, and the sampler
     and its pump about 0.5 ps.
2. **Larger comparator inputs, 3 / 0.3 um, with the latch at 2 / 0.26 um.**
   - Alone, 11.6 mV rms.
   - On the replica's held node neither edge lay within +-8 ps of the null at slow. The input's
     gate capacitance in inversion is a large share of the held node, so the node's signal
     divides by about 2 when the comparator fires, and the window widened as much.
   - Not kept.
3. **A front end with source followers.** One replica channel of twice the switch width, nmos
   followers on its held nodes, and pmos-input StrongARM comparators on the follower outputs
   (about 0.4 V common mode), clocked late in the pulse.
   - The followers isolate the comparators and let their inputs be large. One channel feeds both
     comparators, so the width no longer takes the two channels' switch mismatch.
   - The first pmos comparator did not regenerate to the rails. Its winning output stopped at
     0.6 to 0.9 V, and every read showed both flags.
   - Not finished in this session.

## Where it stands
- The design target: margin at least 1.0 ps, and each part's width at most 12.0 ps (the
  certificate: 80 reads of 8 ns at 512.5 MHz bound the frequency error by width / 624 ns, 20 ppm
  at 12.48 ps).
- Both are missed by the present design, at slow. They stand in signoff/pending.
- The reads at the null are met on every part at every corner.
- What is left: a front end whose comparators do not load the replica's floating held node.
  Follower-buffered comparators (attempt 3) or reading the sampler's own held nodes would also
  remove the replica's own sampling mismatch.
