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
