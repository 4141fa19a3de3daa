* pfd: tri-state phase-frequency detector of two kit flip-flops (helper loop)
*
* Topology: two sg13g2_dfrbp_1 with D tied to vdd; ref clocks the "up" flop, fb the "dn" flop.
* Reset: one sg13g2_a21oi_2, RESET_B = NOT((up AND dn) OR NOT en), drives both RESET_B pins. The
* reset loop delay is that gate plus the flop's own reset-to-Q (about 300 ps typ when RESET_B is
* driven by a gate). No further delay cell is used: each output reaches the full rail about 50 ps
* after its clock edge, long before the reset acts, so no runt comes from the reset (measured
* peak of up at zero phase difference = 1.02 vdd typ, benches/pfd/pfd_sweep.sp). An earlier nand2 + and2
* reset gave 456 ps pulses (notes/pfd-reset-pulse.md).
*
* Ports (all 1.2 V CMOS, vdd 1.2 V +-5 %):
*   vdd, vss  supply
*   ref  in   500 MHz reference (the pulser's buffered refo); rising edges count. Charge on a rising
*             edge 3.7 fF x vdd (input capacitance 3.7 fF, benches/pfd/pfd_sweep.sp, typ; 3.6 slow, 3.9 fast)
*   fb   in   500 MHz from the divide-by-16 (TSPC); rising edges count. 3.7 fF
*   en   in   fll_en; 0 holds both flops in reset (up = dn = 0); 1 runs. One kit inverter (about 3 fF)
*   up   out  high from a ref rising edge until both outputs are high (ref leads: up is wider)
*   dn   out  high from a fb rising edge until both outputs are high (fb leads: dn is wider)
*   Outputs are the flops' Q pins, each loaded by the a21oi input, fllcp (5.0 fF) and retime (10.1 fF)
*   and the estimated route below.
*
* Measured (benches/pfd/pfd_sweep.sp, schematic, run folders build/sim/fll/pfd_sweep-typ, -slow, -fast;
* loads: fllcp and the 78-MOS retime of transistor flops), typ / slow / fast:
*   reset delay, later output's rise (50 %) to RESET_B fall (50 %): 121 / 168 / 88 ps
*   minimum up/dn pulse width (both pulses, zero phase difference, 50 %-50 %): 433 / 609 / 319 ps
*   ref rising edge to up rising: 254 / 350 / 186 ps
*   supply current at 500 MHz, zero phase difference, with its loads: 112 / 104 / 121 uA
*   input capacitance of ref and fb (charge on a rising edge / vdd): 3.7 / 3.6 / 3.9 fF
*   peak of up at zero phase difference: 1.02 / 1.02 / 1.01 vdd (no runt)
* The earlier retime of kit flip-flops loaded up and dn with 5.4 fF each; the transistor-flop retime
* loads them with 10.1 fF (benches/retime/retime_cin.sp), and the typ figures above went from 91 / 374 /
* 218 ps / 96 uA to 121 / 433 / 254 ps / 112 uA.
* At the slow corner the 609 ps minimum pulse makes the blind zone reach 1 ns of phase difference:
* the +-1000 ps points of the sweep pair the wrong edges (charge -4.6 fC at +1000 ps, slow).
* With en = 0 (benches/pfd/pfd_off.sp, run folders build/sim/fll/pfd_off-typ, -slow, -fast; ref running,
* fb static high as tspc16 leaves it, clk125 running): up and dn stay below 0.4 mV; the supply current
* is 8.2 / 7.7 / 8.8 uA (typ / slow / fast), not leakage: ref keeps toggling the clock stage inside
* the kit flop of up. Gating ref and fb with en ahead of the flops (two kit and2, 12 MOS) would
* leave only leakage; not done.
* A reference or feedback edge that arrives while the reset is active (the minimum pulse width
* after the previous comparison) is not seen; this blind zone only matters at phase differences
* near a whole period (frequency offset), where it occasionally swaps one pulse.
.subckt pfd vdd vss ref fb en up dn
xfu up upb ref vdd rstb vdd vss sg13g2_dfrbp_1
xfd dn dnb fb vdd rstb vdd vss sg13g2_dfrbp_1
xie enb en vdd vss sg13g2_inv_1
xrs rstb up dn enb vdd vss sg13g2_a21oi_2
* wire: up route to fllcp and retime, about 60 um of Metal2 at 0.17 fF/um (guessed length)
cwup up vss 10f
* wire: dn route to fllcp and retime, about 60 um of Metal2 at 0.17 fF/um (guessed length)
cwdn dn vss 10f
* wire: reset net between the gate and both flops, about 15 um of Metal2 at 0.17 fF/um (guessed)
cwrs rstb vss 2.6f
.ends pfd
