* Body of the vctl-load deck (benches/loop.sh writes it after the kit's models, the blocks and the
* levels above them, with a copy of sspll.spice in which a source replaces the loop filter).
* What vctl carries besides the filter: the varactors (source/drain on vctl, gates AC-coupled to
* the tank and biased through 9.8 kohm), both pumps' outputs and the wire, in the loop's own
* operating state: the oscillator running on band @BITS@ (kicked as in loop.sp), the reference
* and the pulser running, the sub-sampling pump off (ss_en = 0, so that no pulse current adds to
* the load's), the helper off. The source vload (in place of xlpf) holds vctl at @V0@ V and
* steps it by @DV@ V over 20 ps at @TSTEP@; the charge it delivers after the step, over the
* step, is the load's capacitance as a function of the time since the step.
vvdd  vdd  0 {vdd}
vvddh vddh 0 {vddh}
vvss  vss  0 0
rref refsrc ref 50
vctlpd pd 0 0
vhold hold 0 0
vfllen fll_en 0 0
* the helper pump's own enable and the frequency counter's gate and clear: all off (the helper
* is off in this run)
vfcpen fcp_en 0 0
vcnten cnt_en 0 0
vcntclr cnt_clr 0 0
* the gain sensor off (the logic's sens_en is high only while the bias settles, before the search)
vsensen sens_en 0 0
vssen ss_en 0 0
xdut vdd vddh vss ref ck0 ck90 ck180 ck270 clk125 @BITS@ pd hold fll_en fcp_en ss_en dec_up dec_dn
+ ld_hi ld_lo cnt_en cnt_clr c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 @KBITS@ sens_en sspll
cl0   ck0   vss 30f
cl90  ck90  vss 30f
cl180 ck180 vss 30f
cl270 ck270 vss 30f
clclk clk125 vss 20f
cldu dec_up vss 5f
cldd dec_dn vss 5f
* the lock detector's reads and the counter's bits drive the logic's input pins, about 5 fF each
cldh ld_hi vss 5f
cldl ld_lo vss 5f
cc9 c9 vss 5f
cc8 c8 vss 5f
cc7 c7 vss 5f
cc6 c6 vss 5f
cc5 c5 vss 5f
cc4 c4 vss 5f
cc3 c3 vss 5f
cc2 c2 vss 5f
cc1 c1 vss 5f
cc0 c0 vss 5f
.ic v(xdut.xvco.bq1)={0.66*vddh+0.1}
.option method=trap rshunt=1e12 itl1=500
.save v(xdut.vctl) i(v.xdut.vload) v(xdut.tp) v(xdut.tn)
.tran @STEP@ @TSTOP@ 0 @STEP@
.control
set wr_singlescale
set wr_vecnames
run
wrdata vctl-load.txt v(xdut.vctl) i(v.xdut.vload) v(xdut.tp) v(xdut.tn)
echo "vctl_load_done = 1"
.endc
