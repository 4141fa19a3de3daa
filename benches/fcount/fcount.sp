* Body of benches/fcount/fcount.sh's deck (the script puts the kit's models for the corner, the
* supplies, the blocks and the .param line of fclk, w, ton, tclr2 and tstop before it).
* fcount driven as in the macro: clk (fbhf) from a pulse source of period 1/fclk, 40 ps edges,
* behind 50 ohm, through two kit inverters (sg13g2_inv_1 -> sg13g2_inv_2), the CMOS output stage
* that cml2cmos drives fbhf with, also loaded by tspc4 (its other load) and 3.4 fF of
* wire (tspc4's own clock pin stands in by its charge, 5.3 fF, pfd.spice's figure for a tspc2 clock
* pin, to keep the run short); en (cnt_en) and clr (cnt_clr) from pulse sources with 50 ps edges behind 50 ohm through a
* kit buffer each (sg13g2_buf_2, the logic's output drive) and 34 fF of route (200 um of Metal2);
* each output c9..c0 into 34 fF of route and the gates of the logic's input flop (as the
* macro's other logic inputs in benches/params/helper.sp). en is high for exactly w cycles of
* clk125 (8 ns each) from ton; clr is high from 0 to 3 ns and from tclr2 for 3 ns.
* Supply: the block on its own source (vdb) for its current.
vvdd vdd 0 {vdd}
vdb vdb 0 {vdd}
vck ckin 0 pulse(0 {vdd} 1.1n 40p 40p {0.5/fclk-40p} {1/fclk})
rck ckin ck0 50
xi1 ck1i ck0 vdd 0 sg13g2_inv_1
xi2 clk ck1i vdd 0 sg13g2_inv_2
cwclk clk 0 3.4f
* tspc4's clock pin (its charge over a rising edge, over vdd)
ct4 clk 0 5.3f
vic clk clkb 0
ven enin 0 pwl(0 0 {ton} 0 {ton+50p} {vdd} {ton+w*8n} {vdd} {ton+w*8n+50p} 0)
ren enin enr 50
xben en enr vdd 0 sg13g2_buf_2
cwen en 0 34f
vcl clin 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 {tclr2} 0 {tclr2+50p} {vdd} {tclr2+3n} {vdd} {tclr2+3.05n} 0)
rcl clin clr0 50
xbcl clr clr0 vdd 0 sg13g2_buf_2
cwcl clr 0 34f
xf vdb 0 clkb en clr c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 fcount
.subckt lgin a vdd vss
* the logic's input flop's gates and 200 um of Metal2 route (34 fF)
xn vss a vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xp vdd a vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
cw a vss 34f
.ends lgin
xl0 c0 vdd 0 lgin
xl1 c1 vdd 0 lgin
xl2 c2 vdd 0 lgin
xl3 c3 vdd 0 lgin
xl4 c4 vdd 0 lgin
xl5 c5 vdd 0 lgin
xl6 c6 vdd 0 lgin
xl7 c7 vdd 0 lgin
xl8 c8 vdd 0 lgin
xl9 c9 vdd 0 lgin
.option method=trap
.save v(vdd) v(clk) v(en) v(clr) v(xf.ck1) v(xf.s1) v(xf.s2) v(xf.d0) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) i(vdb) i(vic)
.tran @STEP@ {tstop} 0 @STEP@
.control
set noaskquit
set wr_singlescale
set wr_vecnames
run
wrdata fcount.txt v(vdd) v(clk) v(en) v(clr) v(xf.ck1) v(xf.s1) v(xf.s2) v(xf.d0) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) i(vdb) i(vic)
echo "fcount_done = 1"
.endc
