# lockdet parameter deck: the walk on the front end and the first flops, the latency apart

What was too slow: the lock detector's parameter deck (benches/params/lockdet.sh: one ngspice run
of 44.7 / 44.7 / 40.7 ns at typ / slow / fast, trap at 1 ps at most a step, the tank's pi model
driven by a Norton current whose phase walks, the main sampler sspd and the whole lock detector
on it, the real pulser and refdiv4) cost 1031 / 1023 / 939 s of CPU in the clean-clone CI run of
commit e861a4a (folders build/signoff/sspll/spec/model/CORNER/model-params/lockdet of that run,
copied with its header.spice and cells.spice to build/h-ld/ref/CORNER),
the longest single run of the bench model. Aimed at: about 350 s a corner, every ld_* entry the
same to its printed digits.

Entries of that CI run (the reference below; they are also those of runs build/h-b1/E-CORNER):

| corner | null ps | ld_win_lo / hi ps | ld_win2_lo / hi ps | latency |
|---|---|---|---|---|
| typ | 53.889 | -4.246 / 5.765 | 29.006 / 37.006 | 1 |
| slow | 44.877 | -2.360 / 5.647 | 28.873 / 36.880 | 1 |
| fast | 21.024 | -3.118 / 2.882 | 28.166 / 34.161 | 1 |

The same deck by hand on this machine (8 cores shared, at most two of these runs at once) on the
CI run's header.spice and cells.spice: build/h-ld/base-typ, 721 s of CPU, every entry and the null
the same to the last digit. All the CPU figures below are from this machine (against that 721 s,
and base2-typ's 818 s later, under "Result").

## Tried, in order

1. Trap at 1.25 ps and clk125 from an ideal source at refdiv4's timing (build/h-ld/s1-CORNER;
   refdiv4's mid-level fall / rise 507.0 / 550.7, 704.0 / 764.5, 376.1 / 405.7 ps after the
   reference edge at typ / slow / fast, read off the CI run's traces): 544 / 481 / 432 s. Every
   read the same, but every window edge moved by +0.101 to +0.106 ps against the null (the
   tank's crossing reads 0.1 ps later at the same drive phase: trap's phase error at the tank's
   resonance, 1.25 against 1 ps a step). Kept, with the grid moved back (3).
2. Per-device cost (a 4.5 ns run with rusage at typ): 3.0 Newton iterations a time point, 90 % of
   the time in the device loads: the cost follows the devices. Of about 590 transistors on the
   former deck, the lock detector's ten kit flops (sg13g2_dfrbp_1, 34 each) are 340; its front
   end 88, the sampler 54, the pulser 44, refdiv4 36.
3. The grid moved by gs so that the edges read against the null as at 1 ps. With gs = -0.1048 at
   typ (the whole move of 1) the entries came out 0.0067 ps low (build/h-ld/e2-typ): the null
   itself moves with the grid's position against the time steps, by about 0.07 ps a ps. gs:
   -0.0985 / -0.0986 / -0.0976 ps at typ / slow / fast (typ from those two runs, slow from
   F3-slow below, fast from s1-fast with the same 0.07 ps a ps).
4. The fast walk between the grids cut from 3 cycles to 2 and to 1 (build/h-ld/e2-typ, e3-typ,
   the whole block at 1.25 ps): 470 and 453 s; every read the same, ld_win2_lo_ps /
   ld_win2_hi_ps 0.0007 / 0.0006 ps apart between the two, window 1 and the null untouched (they
   are read before it). Kept: one cycle, at the former last timing (18.44 ps).
5. The walk on the front end lockdet_fe alone (the flops' D pins 2 fF, their clock inputs as
   inv_1 devices; the reads from the latches qh, ql), the latency from a separate short run of
   the whole block (build/h-ld/f3-typ, F1-slow): 163 + 116 s at typ, the entries within 0.0006 ps
   of the whole block's at typ; but at slow (F1-slow) grid 1's point 2 read in where the whole
   block reads lo at the same held difference on channel b (-39.5 mV), and grid 2's point 2 read
   in at 42.7 mV where the whole block fires at 41.5 mV: ld_win_lo_ps and ld_win2_lo_ps 2 ps off.
   Cause: at slow those reads lie within about a mV of the comparators' thresholds, and a
   comparator leans to its former read (notes/lockdet-read-memory.md: 30 mV with a nand latch on
   the comparators, much less with the inverters now) by an amount that depends on what loads
   the latches: with the first flops real on them (6) the reads are the whole block's again.
   Not taken as such.
6. (5) with the block's first history flops xh1, xl1 real on the latches (the reads are their
   outputs rh, rl, as in the whole block) and the rest as stand-ins (build/h-ld/F3-slow): every
   read the same as the whole block's at slow, the entries +0.003 ps with gs = -0.0957 (then set
   to -0.0986). Taken. It costs more than (5) by more than its devices (222 against 140 s at
   slow, 68 transistors on about 210): the flops' internal switching.
7. The latency run: the whole block, 9 reference edges at 2.5 ps a step, the timing set edge by
   edge. The first program (l i i i i h i l i) failed at slow (F1-slow): the in-window read right
   after the read above it read hi, at 3.3 ps inside the window's upper edge (the sampler's
   current there 2.9 uA above the settled one, about 0.16 of the former edge's 13 ps of timing:
   the block's memory of the former sample). Now x i i i i h h l l: every in-window read follows
   the operating point or another in-window read; 116 to 174 s.

Not taken: a shorter lead-in (the block still settles from the operating point at the third
lead-in cycle: the sampler's current moves 0.78 uA a cycle there at typ, about 0.3 ps of null);
the two windows as separate runs side by side (each would need the walk before its reads again,
notes/lockdet-deck-segments.md, so more CPU for less wall time; the walk and the latency run are
side by side instead); the pulser from ideal sources (its edges set the sampling instant: any
error moves the null and so every entry).

## Result

Runs build/h-ld/G-typ, G-slow, G-fast (benches/params/lockdet.sh as it stands; G-typ and G-fast
the same traces, bit for bit, as F4-typ and F4-fast before the last edits of comments):

| corner | ld_win_lo / hi ps | ld_win2_lo / hi ps | latency | null ps | CPU s walk + latency |
|---|---|---|---|---|---|
| typ | -4.246 / 5.765 | 29.005 / 37.005 | 1 | 53.886 | 305 + 164 (F4-typ 231 + 130) |
| slow | -2.360 / 5.647 | 28.873 / 36.880 | 1 | 44.876 | 269 + 153 (F3-slow 222 + 128) |
| fast | -3.117 / 2.882 | 28.165 / 34.160 | 1 | 21.023 | 277 + 174 (F4-fast 229 + 134) |

Every read on the same grid points as in the CI run; before rounding each entry within 0.0015 ps
of it (typ +0.0006 / +0.0007 / -0.0003 / -0.0009, slow -0.0003 / -0.0002 / +0.0001 / +0.0004,
fast +0.0005 / +0.0004 / -0.0015 / -0.0012 ps), five of the twelve printed window entries 0.001
ps apart (the step's residue after gs and the one-cycle fast walk); ld_latency 1 at every corner,
its rule checked at two clk125 reads (0 0 and 1 1) where the former deck checked three (0 0, 1 0,
1 0 at typ).

The CPU figures of this machine moved by about a quarter from hour to hour with the other runs on
it (the same decks: 361 s at typ in F4-typ, 469 s in G-typ). Side by side on the same load: the
former deck at typ, build/h-ld/base2-typ, 818 s, against this deck's walk and then its latency
deck beside it, build/h-ld/M-typ, 283 + 118 = 400 s: 0.49 of the former. At the CI run's
1031 / 1023 / 939 s that is about 500 / 500 / 460 s: short of the 350 s aimed at (the former
deck itself took 721 s in base-typ, an hour before base2-typ's 818 s). What is left is the
devices the reads need on every step of the walk (front end, first flops, sampler, pulser: about
270 transistors, 20 reference cycles at 1.25 ps) and the whole block's 9 edges for the latency.
