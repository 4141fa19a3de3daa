# div2 / cmlbuf benches: operating point and step-size failures

Three failures met while building the divider and buffer benches (benches/div.sp,
benches/div2/div_range.sp); all three are bench or simulator matters, none changed the circuits.

## 1. No operating point with a tspc16 in the deck

What failed: benches/div.sp with the helper's whole chain (cml2cmos driving a tspc16) at typ:
dynamic gmin, true gmin and source stepping all failed; the transient operating point succeeded
once and failed ("timestep too small") on the next run after the cmlbuf sizes changed (the
same deck without its transient, build/sim/div/optest/r1, fails the same way).

Cause: the tspc16's dynamic latches have no well-defined DC state; the same deck without the
tspc16 (build/sim/div/optest/notspc) and without both cml2cmos (optest/noc2c) converges at once.

Fix: the tspc16 is left out of the divider benches and its clk pin is a 5 fF capacitor (four
gates of 0.8-1 um at L 0.13 um, about 4 fF, plus wire). The tspc16 does not load div2: the
cml2cmos meets the divider outputs through its coupling capacitors, and its inverters isolate
the far side.

## 2. Metastable start

What failed: benches/div2/div_range.sp at 1 GHz input, typ: "timestep too small" at 0.17 ns, at the
moment the two latches first leave their balanced state (build/sim/div/rt, run log).

Cause: the operating point of a divider with its inputs at vddh is the balanced, metastable
state of both latches. A slow input leaves them there until a regenerative flip, which ngspice's
step control did not get through.

Fix: both benches put a 200 uA, 20 ps current pulse into ip at 20 ps, so that the divider starts
from a defined state (build/sim/div/rt4: 1 GHz then divides correctly). The figures are read after
3 ns (div.sp) or after 32 input cycles (div_range.sp), long after the kick.

## 3. Long time steps at low input frequency

What failed: with 64 steps an input cycle, every run at or below 2 GHz (steps of 7.8 ps or more)
stopped with "timestep too small", naming a different diode-connected npn13G2 each time
(the cmlbuf bias diode xbq.xqr, div2's xqd, the bench's own ib_vco load diode xlvc); a
"temperature limiting function received NaN" warning from the kit's self-heating model precedes
it (the first sweeps of benches/div2/div_range.sp at typ and slow; their folders, build/sim/div/range-typ
and range-slow, were reused by the final sweeps). A 150 fF decoupling capacitor on the
cmlbuf ib node (build/sim/div/rt5), itl4 = 100 (rt6) and rshunt (rt7) did not help.

Cause: not found; it depends on the step size only: the same 0.5 GHz point runs to the end with
steps of 2 ps or 4 ps (build/sim/div/rts2, rts4).

Fix: div_range.sp caps the step at 2 ps (below 8 GHz it also runs 20 input cycles instead of 48,
to keep the run short). At 0.5 GHz the divider then runs and is seen to fail by itself (output
at 0.63 x the input frequency instead of 0.5 x: slow input edges let the latches toggle more than
once per cycle), which is the real lower limit, not a simulator stop.

A second way to leave the metastable state, an operating point solved with `.ic` holding ip 0.1 V
above in, was tried in benches/div.sp at typ and dropped: it leaves the cml2cmos coupling
capacitors and self-bias nodes (about 40 kOhm of rhigh) charged off their balance, and their slow
settling showed as 0.57 deg of quadrature error and a 50.17 % duty cycle at 3-3.5 ns (against
0.007 deg and 50.00 % with the kick). Any bench or loop run that starts the divider from an
asymmetric state should allow tens of ns before reading quadrature or duty cycle.
