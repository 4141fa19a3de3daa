params-ksens: the loop-gain sensor's ring frequency at fcount's clk pin (ck) at the corner
* Body of a deck of benches/model-params.sh (it puts the kit's models for the corner, the supplies
* and every leaf block before it). circuits/ksens.spice as in the macro (circuits/sspll.spice:
* xks vdd vss sens_en fbhf fck ksens; xfcnt ... fck cnt_en cnt_clr ... fcount): its ck
* into the real fcount while fcount counts (its clk pin's load while counting, fcount.spice), fbhf
* held low by the helper's stopped output stage (cml2cmos's inv_2, its input high), the
* sensor and fcount each on a supply of its own. sens_en, cnt_clr and cnt_en from PWL sources
* (50 ps edges) behind 50 ohm through a kit buffer each (sg13g2_buf_2, the logic's output drive)
* and 34 fF of route, in the logic's order (sens_en up at 1 ns, cnt_clr down at 1.5 ns, cnt_en up
* at 2 ns; the logic spaces them 8 ns apart, which the ring, running within a period of sens_en,
* does not need); fcount's outputs into 34 fF of route each. Transient: trap at a fixed 10 ps step
* (50 steps a cycle at 2 GHz, as benches/ksens/ksens.sp, so that the model's count and that
* bench's agree; against a 2 ps step trap reads the ring 0.56 % low at typ: benches/ksens/ksens.sp's
* header), 25 ns (2500 steps). The frequency: 20 periods of ck from its 3rd rise after sens_en
* (rising crossings of vdd / 2, interpolated). Printed: ksensf f=<Hz> periods=20 iks=<A> (iks: the
* sensor's mean supply over the same periods).
* Results (schematic; hand runs of this body behind the corner's kit sections and the cells
* tspc2, fcount and ksens, build/x/hb2/params/CORNER): f = 1.45223 / 1.03587 / 1.97561 GHz at typ /
* slow / fast (benches/ksens/ksens.sp: 1.45224 / 1.03587 / 1.97557), iks 165.3 / 109.4 / 242.6 uA,
* 28.2 / 24.1 / 25.3 CPU-s. Not run through benches/model-params.sh (its ksens section is not
* written yet).
vvdd vdd 0 {vdd}
vks  vks 0 {vdd}
vfc  vfc 0 {vdd}
vse sein 0 pwl(0 0 1n 0 1.05n {vdd})
rse sein se0 50
xbse sens_en se0 vdd 0 sg13g2_buf_2
cwse sens_en 0 34f
vcl clin 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
rcl clin cl0 50
xbcl cnt_clr cl0 vdd 0 sg13g2_buf_2
cwcl cnt_clr 0 34f
ven enin 0 pwl(0 0 2n 0 2.05n {vdd})
ren enin en0 50
xben cnt_en en0 vdd 0 sg13g2_buf_2
cwen cnt_en 0 34f
xf2 fbhf vdd vdd 0 sg13g2_inv_2
cwfb fbhf 0 3.4f
xks vks 0 sens_en fbhf ck ksens
xfc vfc 0 ck cnt_en cnt_clr c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 fcount
cw0 c0 0 34f
cw1 c1 0 34f
cw2 c2 0 34f
cw3 c3 0 34f
cw4 c4 0 34f
cw5 c5 0 34f
cw6 c6 0 34f
cw7 c7 0 34f
cw8 c8 0 34f
cw9 c9 0 34f
.option method=trap
.control
set noaskquit
tran 10p 25n 0 10p
let vh = v(vdd)[0] / 2
meas tran ta when v(ck)=vh rise=3
meas tran tb when v(ck)=vh rise=23
meas tran iks avg i(vks) from=$&ta to=$&tb
let fk = 20 / (tb - ta)
let ia = -iks
echo "ksensf f=$&fk periods=20 iks=$&ia"
.endc
.end
