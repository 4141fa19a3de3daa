# Lock detector: figures of the versions before the dummy track-and-hold

Moved here from the block's header (circuits/lockdet.spice), which keeps the present version's
figures. Each table is as its runs left it; none was rerun with the dummy track-and-hold or with
the window resistors at 9.7 um (notes/lockdet-spur.md, notes/lockdet-window-dummy.md).

## The version with inverters, nor latches and eight history flops, RW1/RW2 13.5 um, no dummy

```
Measured figures of the version before the dummy (schematic: this block and circuits/sspd.spice,
  not the drawn sampler; the sign-off flow would swap in the extracted sampler)
  Parameter deck (benches/params/lockdet.sh at each corner, run by hand with the environment
  that the sign-off tool gives it: the corner's header, every leaf block with the schematic
  sampler; folders p-CORNER, not kept): the whole block beside sspd on the tank at the loop's
  own amplitude (corner_amp of benches/corners.sh: 1.038 / 1.019 / 1.268 V peak differential
  at the pins at typ / slow / fast),
  1 ps a reference edge across each crossing, 98 ns:
                                  typ              slow             fast
  pump null (dt)                  55.14            44.64            20.60     ps
  window at the lock crossing     -6.68 / +3.32    -5.49 / +5.52    -4.68 / +3.30  ps
    width / centre                10.00 / -1.68    11.01 / +0.01    7.99 / -0.69   ps
  window at the opposite          24.58 / 34.57    26.75 / 36.76    26.59 / 34.57  ps
    crossing (dt - null)          (-6.67 / +3.32 from null + 31.25)  (-4.50 / +5.51)  (-4.67 / +3.32)
  read below / above window 1     lo / hi          lo / hi          lo / hi
  read below / above window 2     hi / lo          hi / lo          hi / lo
  reads with both flags           0                0                0
  latency (edges, OR rule)        1                1                1
    clk125 reads checked          10 of 10         10 of 10         10 of 10
  clk125 rise after its edge      550.5            764.3            405.4     ps
  first history flops change      1117 - 1145      1471 - 1489      867 - 876 ps after edge n
  retiming setup / hold margin    1406 / 567       1275 / 706       1530 / 461  ps (from rh, rl;
                                  the or4_1's delay comes off the setup margin)
  replica's held zero crossing    -1.91            -0.72            -1.06     ps from the null
    (slope)                       22.0             12.1             37.3      mV/ps
  supply current (mean, vdd)      177.1            158.1            204.6     uA
  CPU time of the run             1328             1342             1320      s
  The latency is set from the timing (the first history flops' change against clk125's rise);
  in these walks, whose reads change at few edges, the count 0 also matched every clk125 read at
  typ and fast (11 of 11) and 10 of 11 at slow: the check tells 1 from 2 to 5, not from 0.
  The window follows the replica's held zero crossing, which lies 0.7 to 1.9 ps before the
  pump null at this amplitude (the main sampler's held difference crosses zero at the same
  point, 53.23 / 43.92 / 19.53 ps: the pump's own null sits later than its held zero).
  Walk bench (benches/lockdet/run.sh typ 0 RUNDIR 66 1.0, the start at the corner's lock timing
  estimate less 20 ps (null - 27 ps): the tank (coil.spice's pi model, 1.19 V peak differential
  at the pins) 4 MHz below 16 GHz, so that its timing walks 1 ps a reference edge over 66 edges;
  sspd beside this block on it, vctl held at the corner's lock voltage; the real pulser,
  refdiv4; a hand run, folder w-typ, not kept):
                                  typ (slow and fast not run with this version)
  pump null (dt)                  56.45     ps
  window at the lock crossing     -5.92 / +2.07  ps (width 7.99, centre -1.93)
  window at the opposite          26.07 / 34.05  ps (-5.18 / +2.80 from null + 31.25)
    crossing (dt - null)
  read below / above window 1, 2  lo / hi; hi / lo
  reads with both flags           0
  latency (edges, OR rule)        1 (16 of 16 clk125 reads; the count 0 also matched 16 of 16,
                                  2 to 5 did not)
  first history flops change      1117 - 1138 ps after edge n; clk125 rises 550.5 ps after it
  retiming setup / hold margin    1413 / 567 ps (from rh, rl)
  replica's held zero crossing    -1.87 ps from the null, 24.3 mV/ps (the main sampler's held
                                  difference: -0.96 ps, 26.0 mV/ps)
  pins                            1.187 V peak differential (mean)
  supply current (mean, vdd)      175.0 uA
  CPU time of the run             1881 s
  Forward and reverse (front-end deck, LD_DECK=walkfe, 20 cycles of +1 ps from null - 10 ps and
  of -1 ps from null + 10 ps, 1.19 V peak differential, nominal devices; a reverse walk is read
  in the order of dt; each edge +-0.5 ps; hand runs, not kept):
    corner  walk          null    lower   upper   width  centre  (edges in dt: lower, upper)
    typ     later         56.28   -5.83   +2.17   8.00   -1.83   50.45  58.45
    typ     earlier       55.82   -6.15   +2.81   8.97   -1.67   49.67  58.64
    slow    later         46.79   -5.04   +4.97   10.01  -0.04   41.75  51.75
    slow    earlier       46.53   -5.57   +4.42   9.99   -0.57   40.96  50.95
    fast    later         20.29   -5.71   +3.28   8.99   -1.21   14.58  23.57
    fast    earlier       19.76   -4.96   +4.00   8.96   -0.48   14.80  23.76
  The two directions agree within the walks' quantisation: each edge is bracketed by the two
  reads around it, and the brackets of the two directions overlap for every edge (typ lower
  49.95-50.17, upper 58.14-58.95; slow lower 41.25-41.46, upper 51.25-51.45; fast lower
  14.30-15.08, upper 23.26-24.07 ps); the midpoints differ by 0.2 to 0.8 ps, as the two walks'
  grids are offset. CPU 163 / 165 s (typ), 180 / 184 s (slow), 166 / 182 s (fast).
  Specification of the window (3 to 5 ps a side, centre within 1.5 ps of the null): with the
  memory gone, the window's centre is the replica's held zero crossing, 1.2 to 1.9 ps before
  the pump null at typ and fast: missed at typ (centre -1.9 ps, lower edge -5.9 ps at 1.19 V;
  -6.7 ps at the loop's amplitude) and at fast by the lower edge (-5.7 ps walking later, -5.0
  walking earlier); at slow the centre
  is met and the width (10 to 11 ps) is not (notes/lockdet-corner-window.md).
```

## Mismatch of the version with nand latches

```
  Mismatch, also from the version with nand latches (its read memory is in these windows, as
  each sample walked later; not rerun with the fix): (benches/lockdet/mc.sh CORNER FIRST LAST NULL RUNDIR: the front-end deck
  benches/lockdet/walkfe.sp (lockdet_fe, sspd, pulser; the kit's mismatch sections, .option
  seed=K, every device of the deck drawn), 26 cycles of 1 ps from the nominal null - 12 ps, the
  lock window only; edges relative to each sample's own pump null; notes/lockdet-bench-cost.md):
  seeds 1-3 at typ and slow, 1-3 at fast; seeds 4-20 were not run (time).
    corner seed  null     lower   upper   width  centre   CPU
    typ    1     52.76    -5.32   +2.68   8.00   -1.32    185 s
    typ    2     55.48    -5.01   +2.98   8.00   -1.02    188 s
    typ    3     58.22    -3.75   +3.24   6.99   -0.26    181 s
    slow   1     42.37    -3.61   +3.40   7.01   -0.11    177 s
    slow   2     46.06    -5.28   +5.73   11.01  +0.23    193 s
    slow   3     49.00    -3.23   +3.78   7.00   +0.28    176 s
    fast   1     17.39    -4.87   +4.12   8.99   -0.38    166 s
    fast   2     19.64    -5.09   +3.90   8.98   -0.60    169 s
    fast   3     21.98    -3.44   +3.55   6.99   +0.06    173 s
  (the null moves with the pulser's and the sampler's mismatch, by up to 4.5 ps here; the window
  moves with it.) Worst over these samples: lower edge -5.32 ps (typ 1; -5.09 at fast 2), upper edge +5.73 ps
  (slow 2), narrowest side 2.68 ps (typ 1), centre -1.32 ps (typ 1): the 3 to 5 ps a side is
  missed by samples at every corner. The four 1.5 / 0.2 um input devices of a comparator give a
  threshold sigma of about 14 mV, 0.4 to 1.1 ps of edge at 13 to 36 mV/ps of held slope, at the
  edge of what a +-1 ps budget allows; larger devices would load the tank more.

```

## Costs of those versions

```
Costs (CPU time of each ngspice run, user + sys, on a machine of 8 cores shared with other runs):
  parameter deck benches/params/lockdet.sh (98 ns, whole block): 1328 / 1342 / 1320 s at typ /
  slow / fast (848 s with the four flops of the earlier version: the eight history flops cost
  about 60 % more); walk bench (66 cycles, whole block): 1881 s at typ (1147 s for the earlier version); front-end walks (20 cycles):
  163 to 184 s; the earlier version's runs: notes/lockdet-bench-cost.md.

```
