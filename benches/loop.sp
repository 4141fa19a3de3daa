* Body of the closed-loop bench (benches/loop.sh puts the kit's models, the blocks, the levels
* above them and the reference source before it, and fills in the @...@ fields).
vvdd  vdd  0 {vdd}
vvddh vddh 0 {vddh}
vvss  vss  0 0
* the reference arrives through 50 ohm (its source's impedance) with 50 ps edges
rref refsrc ref 50
* control inputs at their run values: helper powered down, sub-sampling pump on (the bench
* sets ss_en to {vdd}; the preset runs of scripts/loop-presets set it to 0), no hold, no pd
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
vssen ss_en 0 @SSEN@
* the DUT: band bits tied to the rails for the preset code (b3 b2 b1 b0)
xdut vdd vddh vss ref ck0 ck90 ck180 ck270 clk125 @BITS@ pd hold fll_en fcp_en ss_en dec_up dec_dn
+ ld_hi ld_lo cnt_en cnt_clr c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 @KBITS@ sens_en sspll
* each 8 GHz phase drives 30 fF
cl0   ck0   vss 30f
cl90  ck90  vss 30f
cl180 ck180 vss 30f
cl270 ck270 vss 30f
* the logic's clock input: about 20 fF of clock tree
clclk clk125 vss 20f
* the decisions drive the logic's input pins, about 5 fF each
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
* preset: the control voltage and the filter's series node at the band search's end, and a
* kick of 0.1 V on one base of the oscillator's core (bias 0.66 vddh from the vco's divider) so
* that it starts at once (a kick across the tank would put a DC current through the coil at t = 0)
.ic v(xdut.vctl)=@VCTL0@ v(xdut.xlpf.m)=@VCTL0@ v(xdut.xvco.bq1)={0.66*vddh+0.1}
* rshunt and itl1: the operating point at slow failed without them (notes/loop-op-convergence.md)
* @KLU@: klu, or nothing where KLU's operating point fails (benches/loop.sh then runs the deck
* again with the default solver): KLU took 35.1 s of CPU against 42.9 s for the first 1.5 ns of the
* typ deck before the lock detector and the counter joined the macro; with them its operating
* point failed at typ with the preset's .ic at 0.648 V and passed at 0.650 V, at slow and at fast
* (notes/loop-op-klu.md)
.option method=trap rshunt=1e12 itl1=500 @KLU@
.save v(ref) v(xdut.tp) v(xdut.tn) v(xdut.vctl) v(vdd) v(vddh) i(vvdd) i(vvddh) v(ck0) v(ck90)
* the lock detector: its first flops' reads (rh, rl) and their clock (ckb), from which benches/loop.sh
* forms the block's retimed reads (benches/loop-reads.awk; its view in benches/views.spice)
.save v(clk125) v(xdut.xld.rh) v(xdut.xld.rl) v(xdut.xld.ckb)
* trap at a fixed step: 50 steps a 16 GHz cycle for the bench (1.25 ps: lock_ppm and spur_dbc are
* frequency figures), 200 for the check run `make loop-fine` (0.3125 ps)
.tran @STEP@ @TSTOP@ 0 @STEP@
* after the run, rusage prints its cost by part (load, matrix, time points, iterations)
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(ref) v(xdut.tp) v(xdut.tn) v(xdut.vctl) v(vdd) v(vddh) i(vvdd) i(vvddh)
* the lock detector's reads of each reference edge and the clocks of its back end
wrdata ld.txt v(clk125) v(xdut.xld.rh) v(xdut.xld.rl) v(xdut.xld.ckb) v(vdd)
rusage all
.endc
