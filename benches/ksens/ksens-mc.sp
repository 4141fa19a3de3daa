ksens-mc: the loop-gain sensor's ring frequency at ck, a short run for mismatch samples
* Bench `ksens_mc` (a deck; signoff puts the corner's models, .temp, vdd and every cell before it;
* with samples it takes the kit's _mismatch sections and .option seed=K for sample K). By hand:
*   signoff sim CONFIG ksens_mc --corner typ --samples 20   (--samples 0: the nominal devices)
* Mismatch in the kit (libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib, through
* cornerMOSlv.lib mos_tt_mismatch): every sg13_lv_nmos / pmos instance draws its own w, l
* (agauss, 4 nm / 2 nm), delvto (3.9 / 2.2 mV um over sqrt(W L), nmos / pmos) and factuo (0.5 %
* / 0.33 % um over sqrt(W L)), with mm_ok = 1 (the default); so each cell of the ring, each
* device of each cell, gets its own draw.
* Printed: ksens_f_ghz (20 periods of ck from its 3rd rise, rising crossings of vdd / 2,
* interpolated), ksens_ivdd_ua (the block's supply over them), cpu_s.
* The circuit: ksens with sens_en from a PWL source (50 ps edge at 1 ns) behind 50 ohm through a
* kit buffer (sg13g2_buf_2, the logic's output drive) and 34 fF of route; fbhf held low by the
* helper's stopped output stage (cml2cmos's inv_2, its input high) with 3.4 fF of wire; ck into
* what fcount's clk pin holds (fcount.spice): its prescaler, a tspc2 dividing (en high) with its
* ck1 buffer (sg13g2_buf_2) and 3.4 fF of ck1 wire, and 1.7 fF of pin wire. The flops behind ck1
* are left out: nothing of theirs reaches ck. Nominal devices, this deck against the bench ksens
* (the whole fcount counting): 1.4523 / 1.0359 / 1.9756 GHz against 1.4522 / 1.0359 / 1.9756
* at typ / slow / fast.
* Transient: trap at a fixed 10 ps step (as the bench ksens), 25 ns (2500 steps).
* Results (schematic; build/x/hb2/so-mc20-typ, seeds 1 .. 20, typ): f 1.4335 to 1.4789 GHz, mean
*   1.4540, sigma 0.0112 GHz (0.77 % of the nominal 1.4523); worst seed 19 (1.4789, +1.83 %) and
*   seed 9 (1.4335, -1.29 %). cpu_s 3.0 to 5.7 a sample (two ngspice at once on a shared
*   machine); nominal at slow / fast 2.9 / 3.2 s (build/x/hb2/so-mc-sf).
* Not run: samples at slow and fast.
vvdd vdd 0 {vdd}
vks  vks 0 {vdd}
* sens_en from the logic's flop: a PWL edge of 50 ps behind 50 ohm through a kit buffer and 34 fF
vse sein 0 pwl(0 0 1n 0 1.05n {vdd})
rse sein se0 50
xbse sens_en se0 vdd 0 sg13g2_buf_2
cwse sens_en 0 34f
* fbhf static low as the helper's stopped output stage holds it (cml2cmos's inv_2, input high)
xf2 fbhf vdd vdd 0 sg13g2_inv_2
cwfb fbhf 0 3.4f
xks vks 0 sens_en fbhf ck ksens
* ck's load: fcount's clk pin, i.e. its prescaler (tspc2, dividing as while it counts) with its
* ck1 buffer, and the pin's 1.7 fF of wire (fcount.spice)
xpre vdd 0 ck vdd p1 p1b tspc2
xck ck1 p1b vdd 0 sg13g2_buf_2
cwck1 ck1 0 3.4f
cwclk ck 0 1.7f
.option method=trap
.control
set noaskquit
tran 10p 25n 0 10p
let vh = v(vdd)[0] / 2
* 20 periods from ck's 3rd rise
meas tran ta when v(ck)=vh rise=3
meas tran tb when v(ck)=vh rise=23
let ksens_f_ghz = 20 / (tb - ta) / 1e9
echo "ksens_f_ghz = $&ksens_f_ghz"
meas tran iks avg i(vks) from=$&ta to=$&tb
let ksens_ivdd_ua = -iks * 1e6
echo "ksens_ivdd_ua = $&ksens_ivdd_ua"
shell awk -f $ROOT/scripts/ngspice-cpu.awk
.endc
.end
