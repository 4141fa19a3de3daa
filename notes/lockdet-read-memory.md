# lockdet: the window followed the direction of the walk (read memory)

What failed: at slow the window read with the timing walking later (+1 ps a reference edge) was
-2.07 / +7.94 ps around the pump null (centre +2.93 ps; whole-block walk, benches/lockdet/run.sh
slow, 66 cycles, 1154 s of CPU), and with the timing walking earlier (-1 ps an edge) it was
-7.53 / +1.46 ps (centre -3.0 ps; front-end walk, LD_DECK=walkfe, 20 cycles from null + 10 ps,
177 s of CPU). Each comparator kept its previous answer over about +-3 ps. The same held at typ
at the loop's own tank amplitude (1.04 V peak differential): front-end walks of 24 cycles, both
ways, read the hi comparator's threshold at 133 to 149 mV of held difference with the timing
walking later (coming from "not fired") and at 82 to 92 mV walking earlier (coming from "fired"),
the lo comparator's at -55 to -75 mV walking later (from "fired") and -117 to -133 mV walking
earlier (from "not fired"), with Vw = 94 mV: a hysteresis of about +-30 mV (+-1.4 ps) on each.

Cause (located by front-end walks at slow, 20 cycles each way, with the comparators' outputs and
the hold nodes saved): the held difference at the comparators' clock edge was the same in both
directions (within 6 mV at the same timing) and every comparator decision resolved to the rails,
so neither the hold nodes nor a comparator that did not fire kept the memory. The comparator
itself decided differently on the same input: each StrongARM output drove one input of a nand
set-reset latch, whose input load (the gate and its Miller part onto the nand's output) depends
on the state the latch holds, i.e. on the previous read. The StrongARM's early regeneration is
weak here (its input gates are the hold nodes, with no hold capacitor, so the drains' fall kicks
the inputs back against the decision), and that state-dependent load tipped it towards the
previous answer by about 30 mV of input. (The runs below show that the latch's side of the
comparator output holds the memory; which part of the nand's load does it was not measured.)
Runs that separated the candidates (slow, front-end walk, forward from null - 10 ps and reverse
from null + 10 ps, 20 cycles, 138 to 151 s of CPU each):
- a 1.2 x 1.2 um MIM hold capacitor on each hold node (about 3 fF): the memory stayed (hi fired
  from 82 mV walking up, kept firing down to 32 mV walking down) and the held slope fell by 25 %;
- an inverter (sg13g2_inv_1) on each comparator output, the latch then of nor2_1 gates: forward
  and reverse agree (lo edge between 41.25 and 41.46 ps of dt, hi edge between 51.25 and 51.45 ps
  in both walks, each walk's own +-0.5 ps brackets overlapping).

Fix: the inverters and the nor latches (circuits/lockdet.spice). Each comparator output now sees
one inverter's input whatever the read held, so the decision has no state to lean on; the hold
nodes keep no capacitor (the tank load is unchanged). Figures: circuits/lockdet.spice.

## Figures of the version with nand latches and a single-edge read (before the fix)

Schematic runs, the block's header at that version (history; the current figures are in
circuits/lockdet.spice):

   Walk bench (benches/lockdet/run.sh CORNER 0 RUNDIR 66 1.0, LD_START_PS = null - 20 ps: the tank
   (coil.spice's pi model, 1.19 V peak differential at the pins) 4 MHz below 16 GHz, so that its
   timing walks 1 ps a reference edge over 66 edges; sspd beside this block on it, vctl held at
   the corner's lock voltage; the real pulser, refdiv4; hand runs, folders f-CORNER, not kept):
                                   typ              slow             fast
   pump null (dt)                  56.41            46.83            20.36     ps
   window at the lock crossing     -4.04 / +3.95    -2.07 / +7.94    -3.86 / +5.12  ps
     width / centre                7.99 / -0.05     10.01 / +2.93    8.98 / +0.63   ps
   window at the opposite          26.95 / 35.93    29.92 / 38.92    27.16 / 36.13  ps
     crossing (dt - null)          (-4.30 / +4.68 from null + 31.25)  (-1.33 / +7.67)  (-4.09 / +4.88)
   read below / above window 1     lo / hi          lo / hi          lo / hi
   read below / above window 2     hi / lo          hi / lo          hi / lo
   reads with both flags           0                0                0
   latency (edges)                 1                1                1
   clk125 rise after its edge      550.5            764.3            405.4     ps
   capture flops change after edge 1053 - 1076      1381 - 1409      820 - 831 ps
   retiming setup / hold margin    1475 / 503       1355 / 617       1575 / 414  ps
   supply current (mean, vdd)      102.5            89.8             121.9     uA
   CPU time of the run             1147             1154             1148      s
   The replica's held difference crosses zero 0.56 / 0.00 / 0.64 ps before the main sampler's
   (typ / slow / fast, same runs): slope 24.3 / 13.4 / 35.8 mV/ps against the main's 25.7 / 15.0 /
   35.4 mV/ps. trk falls 161.6 / 218.5 / 120.5 ps after the ref pin in these runs (the sampler's
   gain bench: 160 / 212 / 122 ps): the block adds 2.4 um of nmos gate to trk and 6 um of pmos
   gate to trkb, and nothing else to the pulser's clocks but one and2_1 input on pls.
   Specification of the window (3 to 5 ps a side, centre within 1.5 ps of the null): met at typ;
   missed at fast by the upper edge (+5.12 ps, within the walk's +-0.5 ps) and at slow by the
   width (10 ps: the reference follows the held amplitude's corner spread only in part,
   notes/lockdet-corner-window.md) and by a read memory: walked the other way (-1 ps an edge,
   front-end deck, LD_DECK=walkfe, 20 cycles from null + 10 ps, 177 s of CPU) the slow window is
   -7.53 / +1.46 ps, so each comparator keeps its previous answer over about +-3 ps at slow
   (notes/lockdet-read-memory.md; not run in reverse at typ or fast).

   Mismatch (benches/lockdet/mc.sh CORNER FIRST LAST NULL RUNDIR: the front-end deck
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
