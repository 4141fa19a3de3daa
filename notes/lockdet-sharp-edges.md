# Lock detector: the replica after the main sampler's sharp sampling edges

**What was measured.** The main sampler (circuits/sspd.spice) gained its own sampling-edge drivers
(gtp = not trk, gtn = not trkb, pmos 12 / nmos 4 um), its vcm rose from 0.85 to 0.99 V at typ and
its dummy pair's gates left the hold nodes (notes/sspd-sharp-edges.md). The lock detector's
replica was left as it was (switch gates on trk / trkb, vcm 0.845 V). Front-end walks
(benches/lockdet/run.sh CORNER 0 RUNDIR 30 2.0 with LD_DECK=walkfe: lockdet_fe beside the
schematic sspd on the tank, 1.17 V peak differential at the pins, the real pulser; nominal
devices; 30 cycles of 2 ps from LD_START_PS = 5 / 8.7 / 21.8 ps, so that the walk covers almost a
whole tank period; each edge +-1 ps; scratch folders base/w-CORNER, not kept):

| corner | pump null (dt) | replica's rising held zero, from the null | window at the lock crossing (lo below, hi above), from the null | width | CPU |
|---|---|---|---|---|---|
| typ | 29.68 ps | +25.6 ps | +21.36 / +29.36 ps | 8.0 ps | 161 s |
| slow | 35.23 ps | +10.8 ps | +7.52 / +15.53 ps | 8.0 ps | 158 s |
| fast | 45.12 ps | -24.8 ps | -27.9 / -21.4 ps (in dt 79.7, i.e. 17.2 + 62.5, to 23.7 ps: across the walk's wrap, whose cycles are 2.5 ps apart there) | about 6.5 ps | 153 s |

At the pump null the former replica read lo at slow and hi at fast (never in-window at lock), and
at typ it read its opposite-sense window (hi below, lo above) at -8.68 / -2.68 ps: the block could
not tell lock at any corner. The former version's front-end walks (with the former sampler) had
put the null at 56.28 / 46.79 / 20.29 ps: the main sampler's sampling instant moved by -26.6 /
-11.6 / +24.8 ps at typ / slow / fast (modulo the tank period), the replica's not. The sampler
characteristic's lock timing on the drawn sampler with its drivers (corner_lock_ps of
benches/corners.sh: 24.66 / 29.04 / 41.35 ps, the loop's tank amplitude) lies 4.4 / 5.3 / 3.5 ps
under the nulls of the walks of the fix below (29.10 / 34.35 / 44.82 ps: the schematic sampler,
1.16 to 1.18 V at the pins, this block on the same clocks and tank; the parts were not separated),
so the walks start at LD_START_PS, the null less 10 ps, rather than at the estimate less 20 ps.

**Causes, one a difference.**
1. The sampling instant. The main switches now turn off on gtp's rise, an inverter after trk's
   fall, with an edge of about 21 ps (20-80 %, typ) instead of trkb's 73 / 54 / 41 ps at slow /
   typ / fast; the replica's switches still turned off on trk / trkb themselves. The offset
   between the two instants is set by the pulser's edge and the inverter's delay at each corner,
   which is why it differs from corner to corner.
2. vcm. At 0.99 V the main pmos switch (which does most of the conduction) has a larger
   source-gate voltage and turns off at another point of its gate edge; the replica's at 0.845 V
   did not follow. (Former figure: a replica vcm 26 mV higher, RV1 19 um, moved the window 1.6 ps
   later at typ and 4.5 ps at slow, front-end walks of 20 cycles of 1 ps, about 152 s of CPU
   each.)
3. The main hold node's capacitance. An .ac of the hold state at 16 GHz (scratch deck, schematic,
   both blocks with their hold nodes as ports, trk = 0, pls = 0, the hold nodes' DC through 1 Gohm
   to vcm; 1 A into the node, C = Im(1/v) / w): the main hold node went from 18.3 fF to 12.45 fF
   at typ (12.73 / 12.22 fF at slow / fast) with the dummy pair's gates gone; the replica's hold
   node is 5.23 fF (5.31 / 5.21), that is 17.4 fF per unit of the main's switch size at the
   replica's 0.3, 1.40 times the main's. The former replica's hold node (5.18 fF, the same deck)
   was 0.28 of the former 18.3 fF, near its switches' 0.3.

**The fix, step by step** (front-end walks, benches/lockdet/run.sh CORNER 0 RUNDIR 20 1.0 with
LD_DECK=walkfe, LD_ONE=1 and LD_START_PS = the null less 10 ps, schematic, nominal devices; each
edge +-0.5 ps; window edges and centre from each walk's own null; scratch folders NAME/w-CORNER,
not kept):

| step (folder) | corner | null | window | width / centre | replica's held zero less the sampler's | CPU |
|---|---|---|---|---|---|---|
| drivers at the main's ratio (pmos 7.2 / nmos 2.4 um for 8.4 um of gate), the main's gate mapping, RV1 10 um (vcm 0.990 V), RW 9.7 um (v1) | typ | 31.66 | -6.30 / -0.28 | 6.01 / -3.29 | -3.50 ps | 131 s |
| the same (v1) | slow | 37.87 | -6.93 / -0.93 | 6.01 / -3.93 | -4.47 ps | 123 s |
| the same (v1) | fast | 46.77 | -6.03 / -0.03 | 6.01 / -3.03 | -2.77 ps | 123 s |
| switches 0.45 of the main's, drivers in proportion (k0.45) | typ | 35.52 | -5.81 / +0.20 | 6.01 / -2.81 | -3.08 ps | 117 s |
| switches 0.6 of the main's, drivers in proportion (k0.6) | typ | 39.24 | -5.33 / +0.68 | 6.01 / -2.32 | -2.82 ps | 113 s |
| switches 0.3, drivers 0.8 of the ratio, 5.76 / 1.92 um (k0.3_d0.8) | typ | 29.94 | -4.25 / +1.76 | 6.01 / -1.25 | -1.48 ps | 130 s |
| switches 0.3, drivers 0.7 of the ratio, 5.04 / 1.68 um (k0.3_d0.7) | typ | 29.01 | -2.63 / +3.38 | 6.02 / +0.38 | -0.15 ps | 131 s |
| the same (k0.3_d0.7) | slow | 34.35 | -2.44 / +3.57 | 6.01 / +0.57 | -0.02 ps | 125 s |
| the same (k0.3_d0.7) | fast | 44.83 | -4.22 / +2.79 | 7.01 / -0.71 | -0.17 ps | 130 s |
| drivers 5 / 1.7 um, RW 14 um (f1) | typ | 29.10 | -4.41 / +4.60 | 9.02 / +0.10 | -0.09 ps | 120 s |
| the same (f1) | slow | 34.35 | -3.34 / +4.67 | 8.01 / +0.67 | +0.10 ps | 121 s |
| the same (f1) | fast | 44.82 | -5.42 / +4.60 | 10.01 / -0.41 | -0.17 ps | 112 s |
| kept: drivers 5 / 1.7 um, RW 12.5 um (f2) | typ | 29.10 | -3.41 / +4.61 | 8.01 / +0.60 | -0.06 ps | 117 s |
| the same (f2) | slow | 34.35 | -3.34 / +4.67 | 8.01 / +0.67 | +0.12 ps | 118 s |
| the same (f2) | fast | 44.82 | -4.41 / +4.60 | 9.01 / +0.09 | -0.13 ps | 124 s |
| the same walked earlier (f2, -rev) | typ / slow / fast | 28.52 / 33.83 / 44.29 | -3.12 / +3.87, -3.11 / +3.88, -4.16 / +3.83 | 6.99 / +0.38, 6.99 / +0.38, 7.99 / -0.17 | -0.15 / +0.04 / -0.20 ps | 118 / 123 / 121 s |

- The drivers at the main drivers' ratio to their gate load give the same gate edges (a scratch
  transient of both blocks on the real pulser at typ, no tank: gtp's mid-level rise 0.15 ps and
  gtn's fall 1.1 ps after the main's; gtp's 20-80 % rise within 0.2 ps of the main's, gtn's fall
  0.8 ps longer), yet the replica sampled 2.8 to 4.5 ps before the main sampler. The cause, as far
  as these runs tell, is (3): on the same gate edge, a switch loaded by 1.4 times the capacitance
  per unit of width stops following its input earlier. The .ac of the tracking state (the held
  difference against sp - sn at 16 GHz) shows only part of it (a lag of 8.33 ps for the replica at
  vcm 0.990 V against the main's 7.14 ps), as notes/sspd-sharp-edges.md found for the main
  sampler: the edge, not Ron C alone, sets the instant.
- The switches' scale cannot restore the ratio: the hold node is 1.85 fF (the comparator's input
  gate) plus 11.3 fF per unit of the main's switch size (each switch's and its cancellation
  device's junctions: two devices a hold node where the main has one; .ac at scales 0.3, 0.35, 0.4
  and 0.45, typ), so the capacitance per unit of width falls only towards 11.3 fF, against the
  main's 12.45 fF, and reaches it near a scale of 1.6. Wider switches moved the window by 0.5 and
  1.0 ps only, while their drivers' gates on trk / trkb delayed the pulser's edges and the main
  sampler's null moved 3.9 and 7.6 ps later; they would also load sp / sn and the tank more.
- The lever kept: drivers at 0.7 of the ratio (pmos 5 um ng 2, nmos 1.7 um; a fan-out 1.43 times
  the main drivers', near the hold node's 1.40), whose slower gate edge moves the replica's
  instant back onto the main sampler's: the two held zero crossings within 0.2 ps at every corner.
  Its gtp rises 4.0 / 5.2 / 3.1 ps after the main one at typ / slow / fast, in 23.0 / 30.9 / 17.8
  ps (20-80 %) against the main's 20.2 / 27.2 / 15.7 ps (the same scratch transient). They also
  load trk / trkb less than the former replica's switch gates (6.7 um of inverter gate a clock
  against 8.4 um of switch gate): the main sampler's null in these walks lies 0.58 / 0.88 / 0.30
  ps earlier at typ / slow / fast than with the former replica (29.10 / 34.35 / 44.82 against
  29.68 / 35.23 / 45.12 ps); the drivers at the main's ratio (9.6 um) had put it 2.0 / 2.6 / 1.7
  ps later (v1).
- vcm: RV1/RV2 at RD1/RD2's ratio (12 / 58 um) read 0.962 / 0.922 / 1.008 V (operating point)
  against the main's 0.992 / 0.943 / 1.041 V, as the window reference's mirrors draw a net current
  out of vcm (MPS sources less into th than MNS sinks from tl: MPS has under 0.2 V of source-drain
  voltage); 10 / 58 um reads 0.990 / 0.948 / 1.034 V with RW 12.5 um (0.990 / 0.949 / 1.036 V at
  9.7 um).
- RW1/RW2: 9.7 um read 6 / 6 / 7 ps (k0.3_d0.7), 14 um 9 / 8 / 10 ps with the fast lower edge at
  -5.42 ps (f1); 12.5 um is kept (circuits/lockdet.spice gives its walks).

**Former figures replaced in circuits/lockdet.spice** (the version with the dummy track-and-hold,
RW1/RW2 9.7 um, switch gates on trk / trkb, vcm 0.845 V, beside the former main sampler; none of
them holds for the present block, none was rerun):

```
trk: 4 nmos gates of 0.6 um (2.4 um in all). trkb: 4 pmos gates of 1.5 um (6 um). (Ports; the
  dummy's gates, 6 um of pmos on trk and 2.4 um of nmos on trkb, were left out.)
Switches TNPA ... TPNB: ... the replica's held difference crosses zero 0.02 / 0.56 / 0.56 ps
  before the main sampler's at slow / typ / fast (front-end walks), and the window's centre sits
  on the pump's null.
RV1/RV2 rhigh 0.5 x 22 / 0.5 x 58 um: vcm = 0.845 V at typ with the reference's mirrors loading
  it (operating point), the main sampler's 0.85 V: a vcm 26 mV higher (RV1 19 um) moved the
  window 1.6 ps later at typ and 4.5 ps at slow (front-end walks, LD_DECK=walkfe, 20 cycles of
  1 ps, about 152 s of CPU each), as the pmos then opens later on trkb's rise.
RW1/RW2 rppd 0.5 x 9.7 um: Vw = th - tl, about 67 / 48 / 91 mV at typ / slow / fast (scaled from
  the reference's operating point at 17 um, 117.1 / 83.5 / 158.4 mV), set so that the window is
  about 10 ps wide at typ with the dummy track-and-hold: the dummy's off devices on sp/sn lower
  the replica's held amplitude, and at 13.5 um (the size before the dummy) the window at typ
  widened from 10.0 to 13.9 ps (-5.55 / +8.38 ps), over the 12.8 ps that the logic's 80
  in-window reads certify as 20 ppm, and at slow it ran past the parameter deck's walk; 9.7 um is
  13.5 um x 10.0 / 13.9 (the parameter deck's runs below). The ratio over the corners, 0.713 / 1
  / 1.35, against the replica's held amplitude's 0.63 / 1 / 1.30.

Measured figures of this version (the dummy track-and-hold, RW1/RW2 9.7 um): the parameter deck
  (benches/params/lockdet.sh) inside the bench model of the clean-clone CI run of commit 7b3088d
  (the corner's header, every leaf block, the drawn sampler's extraction), the whole block beside
  sspd on the tank at the loop's amplitude, 2 ps a reference edge, 58 ns:
                                  typ              slow             fast
  pump null (dt)                  53.89            44.88            21.02     ps
  window at the lock crossing     -4.25 / +5.77    -2.36 / +5.65    -3.12 / +2.88  ps
    width / centre                10.01 / +0.76    8.01 / +1.64     6.00 / -0.12   ps
  window at the opposite          29.01 / 37.01    28.87 / 36.88    28.17 / 34.16  ps
  ld_latency                      1                1                1
  CPU time                        958              965              980       s (CI's 8 cores, loaded)
  The same deck by hand with the loop bench's netlists a little earlier read -3.61 / +6.40,
  -2.71 / +5.30 and -3.43 / +4.57 ps: the walk's 2 ps grid lies differently against each run's
  null, so an edge moves by up to 2 ps between runs.
  Each edge is known to +-1 ps (the walk's step). So 80 consecutive in-window reads (640 ns)
  certify 15.6 / 12.5 / 9.4 ppm. Against the block's design target (3 to 5 ps a side, the
  centre within 1.5 ps of the null): the centres are met at typ and fast and missed at slow
  (+1.64 ps), the sides missed at typ (upper 5.77 ps), slow (2.36 / 5.65 ps) and fast (upper
  2.88 ps), each by less than the walk's step.

Costs: the parameter deck (58 ns, the whole block, in the runs above) 886 / 845 / 862 s at typ /
  slow / fast (its walk now cut after each window's edge, 40.7 to 44.7 ns, the same edges at
  every corner: 1031 / 1023 / 939 s in the clean-clone CI run of commit e861a4a, with 30
  ngspice runs on 8 cores; notes/lockdet-deck-segments.md).
```

Load and kick-back of the former version (benches/lockdet/load.sh, its runs of 2026-12-20, the
same deck; the present version's are in circuits/lockdet.spice's header):

```
                                typ              slow             fast
tank load, inp / inn            8.87 / 8.87      9.09 / 9.10      8.72 / 8.75   fF
loss, inp / inn                 104 / 103        99 / 99          99 / 101      uS
kick-back on one pin            1.09             0.62             2.22          mV p-p
  differential                  below 1e-6 mV p-p at every corner (the nominal block is symmetric)
supply, en = 1 (ideal drive)    176.3            164.2            204.3         uA
supply, en = 0                  35.5             27.0             49.3          uA (reference, dividers)
ld_hi, ld_lo with en = 0        at vdd (lowest 1.1998 / 1.1398 / 1.2597 V after 2 ns)
CPU time of the run             457              481              469           s (a machine loaded 10 to 13 on 8 cores)
The load over each 62.5 ps carrier period through the reference period (a deck of the block on
ideal sines, typ; notes/lockdet-spur.md): 8.86 fF, 107 uS while the hold nodes track, 8.97 fF,
110 uS while they hold (without the dummy 7.21 fF, 161 uS and 5.37 fF, 7 uS).
```

**Tank load and kick-back of the fix** (schematic; circuits/lockdet.spice gives the tables). The
load bench (benches/lockdet/load.sh at each corner, scratch folders f2/load-CORNER, 348 to 384 s
of CPU) reads 9.35 / 9.58 / 9.10 fF a side at typ / slow / fast, 0.4 to 0.5 fF more than the
former version, and a kick-back on one pin of 2.63 / 1.46 / 4.36 mV p-p, about twice the former's
(common mode: the differential one stays below 1e-8 mV p-p; the cause was not isolated); the
supply with en = 0 rises by about 20 uA (not separated: the drivers now switch the gates whose
charge the pulser gave before, and the vcm divider draws a little more). A scratch deck of the
block alone on the load deck's ideal sines (its copy xla, 4.5 to 10.5 ns, the fundamental over
each 62.5 ps carrier period; folders phase/new-CORNER and phase/old-typ, 104 to 126 s of CPU)
reads the load constant through the reference period: 9.21 fF, 111.4 uS tracking against 9.16 fF,
111.2 uS holding at typ (9.43 / 9.39 fF at slow, 8.95 / 8.88 fF at fast), where the former version
read 8.67 fF, 107.3 uS and 8.81 fF, 109.7 uS on the same deck: the dummy's switches share the
replica's drivers, so its edges are the replica's. The loop bench (the reference spur against the
specification's -40 dBc and the target of -43 dBc) was not run with the fix.

**What did not work.**
- The pure replica (drivers in the main drivers' ratio to their gate load, as the main sampler's):
  3.0 to 3.9 ps early at every corner, for the hold node's capacitance above.
- Scaling the switches up to match the hold node (0.45, 0.6 of the main's): little movement, a
  heavier load on the pulser's trk / trkb (the main sampler's null 3.9 and 7.6 ps later), and more
  load on sp / sn and the tank.
- RW1/RW2 at 14 um: the fast window's lower edge at -5.42 ps, over the 5 ps a side.

**Not run with the fix:** the parameter deck (benches/params/lockdet.sh, the whole block at the
loop's amplitude inside the bench model), the whole-block walk bench (the latency check and the
window at the opposite crossing), the loop bench, the drawn sampler's extraction (the walks
include the schematic circuits/sspd.spice: benches/lockdet/run.sh includes every
circuits/*.spice), mismatch seeds, other amplitudes, supply and temperature steps.
