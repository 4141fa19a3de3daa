* tspc4: divide-by-4 of the helper loop: two tspc2 in a chain, the second clocked by the qb of the
*   first; out is the second stage's q (2 GHz in from cml2cmos -> 500 MHz out, 50% duty by
*   construction). A level above the leaves (never listed as a cell).
* Ports: vdd (1.2 V), vss (ground), clk (in, 1.2 V CMOS, from cml2cmos out, 2 GHz),
*   en (in, 1.2 V CMOS, = fll_en): 0 stops both stages with q = 1, qb = 0 static (see tspc2);
*   out (out, 1.2 V CMOS): clk / 4, toggles on every 2nd rising clk edge; drives the pfd's fb pin
*   (a kit flip-flop clock pin, 3.7 fF, plus wire).
* Both stages use the one tspc2 sizing: the first toggles at 2 GHz (2.46 GHz at the top of the
*   helper's range with margin), the second at 1 GHz, against the 5.0 GHz a stage reaches at slow
*   (tspc2.spice, benches/tspc2/tspc_stage.sp). No bias current pin.
* Figures (schematic; typ / slow / fast):
*   benches/tspc2/tspc_range.sp, cml2cmos + tspc4 from a sine at hdiv4's levels, out into a kit
*     flip-flop clock pin: divides by 4 from 0.5 GHz up to 4.5 / 3.0 / 5.0 GHz (the cml2cmos front
*     end fails first at typ and slow; 5.0 GHz is the highest point run), run folders
*     build/h1-helper/tspc_range-typ, -slow, -fast
*   benches/tspc2/tspc_stage.sp at slow (build/h1-helper/tspc_stage-slow): 50.8 uA at 2 GHz
*     (ratio 4.000); 0.50 nA with en = 0, out static at vdd (typ and fast not run)
*   the helper's whole chain: benches/model.sh (its figure fb_fmax_ghz), see hdiv4.spice
.subckt tspc4 vdd vss clk en out
x1 vdd vss clk en q1 qb1 tspc2
x2 vdd vss qb1 en out qb2 tspc2
* wire: 20 um of Metal2 between the two stages at 0.17 fF/um (the kit platform's layer
* capacitance), an estimate
cw1 qb1 vss 3.4f
.ends tspc4
