* refdiv4: divide-by-4 of the 500 MHz reference for the logic clock: two tspc2 in a chain, always on
*   (en tied to vdd inside), and a buffer of two inverters (N 1/P 2 um, then N 3/P 6 um) to drive
*   the 20 fF clock-tree input of the logic and the retiming flops.
* Ports: vdd (1.2 V), vss (ground), ref (in, 1.2 V CMOS, 500 MHz, from the pulser's refo),
*   clk125 (out, 1.2 V CMOS, ref / 4 = 125 MHz, changes on every second rising ref edge).
* No bias current pin.
* Measured (benches/tspc2/tspc_refdiv4.sp, schematic, run folders build/sim/fll/tspc_refdiv4-typ, -slow,
*   -fast): ref is a 500 MHz PULSE with 50 ps edges behind 50 ohm into the pulser, whose refo clocks
*   this block and a kit flip-flop clock pin (the pfd's ref input); clk125 drives 20 fF. typ / slow / fast:
*   divide ratio over 6 clk125 periods 4.000 / 4.000 / 4.000 (divides by 4 at every corner)
*   clk125 low / high level -0.03 / 1.04 vdd at every corner (full swing into 20 fF), duty 49.5 /
*     49.2 / 49.6 %
*   delay, refo rising to clk125 rising (vdd/2): 406 / 568 / 296 ps; from the ref pin 542 / 752 / 400 ps
*   supply current 21.9 / 20.5 / 23.6 uA
*   benches/tspc2/tspc_stage.sp (refo stood in by a kit sg13g2_inv_2, 40 ps edges): ratio 4 at typ, 22.0 uA.
.subckt refdiv4 vdd vss ref clk125
x1 vdd vss ref vdd q1 qb1 tspc2
x2 vdd vss qb1 vdd q2 qb2 tspc2
* wire: 20 um of Metal2 between the stages, 0.17 fF/um (setRC.tcl), guessed length
cw1 qb1 vss 3.4f
Xbp1 b1 q2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xbn1 b1 q2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbp2 clk125 b1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xbn2 clk125 b1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends refdiv4
