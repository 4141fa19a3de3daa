# The macro's supply draw in each mode, and the operating points that failed on the way

Development bench for the datasheet (benches/datasheet/mode_power.sh; not a sign-off bench). Every
figure is from ngspice on the schematic blocks with the macro's estimated wire loads and the
sampler as its **extracted layout** (build/extracted/sspd.spice, capacitance only), corner typ
(tt / typ, vdd 1.2 V, vddh 2.5 V, 27 C). Runs of 2026-12-20 on the circuits of commit 79e0744,
one ngspice at a time, run folder build/datasheet/mode-power-typ.

## What was run
The loop bench's deck (benches/loop.sp as benches/loop.sh fills it: the four phases into 30 fF,
clk125 into 20 fF, the decisions into 5 fF, the reference through 50 ohm with 50 ps edges, first
edge at 466 ps), its control inputs tied to the levels that the logic drives in each state (the
RTL header's state list), one transient a mode; each draw the mean over 8 ns (one clk125 cycle)
from a reference edge. The control inputs' currents are drawn from their drivers (the logic, on
vdd) and counted in the total.

| mode | pd hold fll_en ss_en | band, vctl | step, window | vdd mA | vddh mA | fll_en pin uA | total mW | halves of the window, mW | tank p-p (diff.) | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| pd | 1 1 0 0 | 8, 0.6 V | 5 ps, 2.47 to 10.47 ns | 0.5485 | 0.623 | 0 | 2.216 | 2.220 / 2.212 | 0 | 58 |
| search | 0 1 0->1 0 | 8, 0.6 V | 2.5 ps, 16.47 to 24.47 ns | 1.2744 | 15.492 | 23.67 | 40.288 | 40.248 / 40.332 | 2.021 V | 429 |
| locked | 0 0 0 1 | 8, from 0.821 V | 1.25 ps, 2.47 to 10.47 ns | 0.8484 | 13.201 | 0 | 34.022 | 34.040 / 34.002 | 2.112 V | 186 |
| cal_fail | 1 1 0 0 | 15, 0.6 V | 5 ps, 2.47 to 10.47 ns | 0.5485 | 0.623 | 0 | 2.216 | 2.220 / 2.212 | 0 | 61 |

The four runs of the table took 734 CPU s (12 minutes; the search's 16 ns of hdiv4 start-up is most of it); with the failed and superseded tries below about 21 CPU-minutes. The locked figure against the loop
bench's power_mw (33.90 mW over the final 20 of its 60 cycles, the CI run of commit 321187a):
+0.12 mW, read here while the loop pulls in (vctl 0.779 V over the window). cal_fail equals pd to
the digit: the band bits drive gates only, and the vco's switched tail fingers have no current
with the bias off.

Where the power-down draw goes (from the blocks' headers, not split in this run): fllcp's hold
divider about 0.33 mA from vdd (hold = 1 in PD and FAIL), the pulser (its receiver, refo, trk and
trkb run on the reference; pls is held by ss_en = 0), refdiv4 about 22 uA, retime on clk125, the
pfd's reference-side dividers about 7 uA; from vddh the vco's base and varactor bias dividers
(about 0.5 mA) and div2's divider (about 0.12 mA). pd reaches the bias block only
(circuits/sspll.spice), so none of these is switched by it.

## Failures met, their causes and what was done
- **pd = 1 from the start, with the loop bench's oscillator kick** (.ic of 0.1 V on a base of the
  core): the operating point failed (timestep too small at xdut.xvco.xq1). With every bias off
  the kick has no current to start; the pd modes leave the .ic out.
- **pd = 1 at bands 0 and 15 with KLU** (the loop bench's `.option klu`): the operating point
  failed (gmin and source stepping, then timestep too small at xq1; "the temperature limiting
  function received NaN" on the way), while band 8 converged. With pd low at band 15 it failed
  the same way. Without `klu` (ngspice's default solver) band 15 converged by dynamic gmin
  stepping, with pd low and with pd high; cal_fail runs without `klu`. known-here's note that KLU
  fails some operating points is the same trap.
- **fll_en = 1 at the operating point** (the search's levels, hold = 1, typ): singular matrices
  at the pfd's flop (xdut.xpfd.xfd), hdiv4's latch followers and the held-off hdiv4, then gmin and
  source stepping failed: the dividers (hdiv4's latches, the pfd's TSPC stages) have no DC state,
  as the fast corner's loop_stress run with the helper on met (notes/device-stress.md). The
  search now starts with fll_en low and raises it over 50 to 100 ps, as the logic does at the
  search's first trial, and is read from the ninth reference edge (hdiv4's bias takes 10 to 15 ns
  from its en); the operating point then converged at once.
- **A FAIL entered from a running state** (pd raised over 50 to 100 ps from the band-15 operating
  point with pd low, read 16 to 24 ns after): 6.506 mW, its halves 6.929 / 6.083 mW, vddh still
  2.339 mA and the tank still 0.83 V peak-to-peak: the oscillator and the bias lines had not
  settled 24 ns after pd rose (build/datasheet/mode-power-typ/cal_fail-from-running.log, 326 CPU
  s). The mode's own draw is read from the operating point with pd high instead; how long the
  draw takes to fall after pd rises was not run further.
