* fcount: HEADER TO BE WRITTEN
.subckt fcount vdd vss clk en clr c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
* prescaler: clk / 2, running while en or either synchroniser flop is high
xpre vdd vss clk pen p1 p1b tspc2
xpen pen en s1 s2 vdd vss sg13g2_or3_1
* the 1 GHz clock of the three flops that see it
xck ck1 p1b vdd vss sg13g2_buf_2
* synchroniser of en
xs1 s1 s1n ck1 en rstb vdd vss sg13g2_dfrbp_1
xs2 s2 s2n ck1 s1 rstb vdd vss sg13g2_dfrbp_1
* clear
xclr rstb clr vdd vss sg13g2_inv_2
* first stage: toggles on a ck1 edge while s2 is high (D = Q xor s2 = xnor(Q_N, s2))
xd0 d0 c0n s2 vdd vss sg13g2_xnor2_1
xc0 c0 c0n ck1 d0 rstb vdd vss sg13g2_dfrbp_1
* ripple stages: each toggles when the one before falls (its Q_N rises)
xc1 c1 c1n c0n c1n rstb vdd vss sg13g2_dfrbp_1
xc2 c2 c2n c1n c2n rstb vdd vss sg13g2_dfrbp_1
xc3 c3 c3n c2n c3n rstb vdd vss sg13g2_dfrbp_1
xc4 c4 c4n c3n c4n rstb vdd vss sg13g2_dfrbp_1
xc5 c5 c5n c4n c5n rstb vdd vss sg13g2_dfrbp_1
xc6 c6 c6n c5n c6n rstb vdd vss sg13g2_dfrbp_1
xc7 c7 c7n c6n c7n rstb vdd vss sg13g2_dfrbp_1
xc8 c8 c8n c7n c8n rstb vdd vss sg13g2_dfrbp_1
xc9 c9 c9n c8n c9n rstb vdd vss sg13g2_dfrbp_1
* wire: clk from the pin to the prescaler, 10 um of Metal2 at 0.17 fF/um (guessed length)
cwclk clk vss 1.7f
* wire: ck1 to three flops, 20 um of Metal2 at 0.17 fF/um (guessed length)
cwck1 ck1 vss 3.4f
* wire: reset net to twelve flops, 40 um of Metal2 at 0.17 fF/um (guessed length)
cwrst rstb vss 6.8f
.ends fcount
