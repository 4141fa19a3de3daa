* Body of the retime deck of benches/model-params.sh (it puts the kit's models, the blocks and the
* sources vup, vdn and vck, made by the script, before it, and fills in the @...@ fields).
* retime alone, for the two figures that its capture path does not show: the setup time of its
* sync 1 flops against clk125 and the clock-to-output time of dec_up / dec_dn.
* up and dn: PWL sources through 50 ohm, each into a kit sg13g2_buf_1 (the strength of the pfd's
* kit flop outputs), loaded as in the macro by the pfd's 10 fF of route and fllcp's 5.0 fF
* (fllcp.spice); one comparison a slot of @SLOT@ ps, its sign alternating (ref first, then fb
* first), the edges 300 ps apart, both falling 450 ps after the later one (about the pfd's
* minimum pulse), so ca and cb change once a slot.
* clk: a PWL source through 50 ohm into the two inverters of refdiv4's output buffer
* (circuits/refdiv4.spice: N 1 / P 2 um, then N 3 / P 6 um) and the logic's 20 fF of clock tree,
* one rising edge a slot, its time against the slot's comparison stepped by the script.
* dec_up and dec_dn: 34 fF of route and the input gates of a logic flop each (as in
* benches/model-decisions.sp).
vvdd vdd 0 {vdd}
vvss vss 0 0
rup upsrc upi 50
rdn dnsrc dni 50
xbu up upi vdd vss sg13g2_buf_1
xbd dn dni vdd vss sg13g2_buf_1
cwup up vss 15f
cwdn dn vss 15f
rck cksrc cki 50
xbp1 ckb1 cki vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn1 ckb1 cki vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp2 clk ckb1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xbn2 clk ckb1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
clclk clk vss 20f
xret vdd vss up dn clk dec_up dec_dn retime
xlun vss dec_up vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xlup vdd dec_up vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xldn vss dec_dn vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xldp vdd dec_dn vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
cw_du dec_up vss 34f
cw_dd dec_dn vss 34f
.option method=trap
.save v(vdd) v(up) v(dn) v(clk) v(xret.ca) v(xret.cb) v(xret.sa) v(xret.sb) v(dec_up) v(dec_dn)
.tran @STEP@ @TSTOP@ 0 @STEP@
.control
set noaskquit
set wr_singlescale
set wr_vecnames
run
wrdata retime.txt v(vdd) v(up) v(dn) v(clk) v(xret.ca) v(xret.cb) v(xret.sa) v(xret.sb) v(dec_up) v(dec_dn)
echo "retime_done = 1"
.endc
