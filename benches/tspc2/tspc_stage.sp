tspc_stage: tspc2 clk-to-q delay and toggle range, supply currents of cml2cmos, tspc4 and refdiv4 running and with en = 0, refdiv4 ratio
* Clock drive of the single stage: PULSE 0..vdd with 40 ps edges behind 50 ohm into a kit
* sg13g2_inv_4, whose output is the stage's clk; the stage's qb clocks a second tspc2 (its real load).
* Currents: each block on its own vdd source. cml2cmos + tspc4 from the CML-like sine source
* (vddh-0.16 V DC, 0.28 V peak-to-peak per side, hdiv4's levels, 50 ohm) at fcur; refdiv4 from a 500 MHz PULSE with
* 40 ps edges behind 50 ohm into a kit sg13g2_inv_2 (as refo), clk125 into 20 fF (the stated
* clock-tree estimate).
.param fck=1e9 fcur=2e9 amp=0.14 vcm={vddh-0.16} ven=1
vdd vdd 0 {vdd}
vdc vddc 0 {vdd}
vdt vddt 0 {vdd}
vdr vddr 0 {vdd}
ven en 0 {ven*vdd}
* single stage under test
vck ckr 0 pulse(0 {vdd} 0 40p 40p {0.5/fck-40p} {1/fck})
rck ckr ck0 50
xi0 clk ck0 vdd 0 sg13g2_inv_4
xs1 vdd 0 clk vdd q1 qb1 tspc2
xs2 vdd 0 qb1 vdd q2 qb2 tspc2
* helper chain for currents
vp sp 0 sin({vcm} {amp} {fcur})
vn sn 0 sin({vcm} {-amp} {fcur})
rp sp inp 50
rn sn inn 50
xc vddc 0 inp inn en ck cml2cmos
xd vddt 0 ck en fb tspc4
xff qf qfb fb 0 vdd vdd 0 sg13g2_dfrbp_1
* reference divider
vref rr 0 pulse(0 {vdd} 0 40p 40p 960p 2n)
rr rr r0 50
xir refo r0 vdd 0 sg13g2_inv_2
xr vddr 0 refo clk125 refdiv4
cl clk125 0 20f
.option method=trap
.control
* 1) delay clk -> q of one stage at 1 GHz
alterparam fck=1e9
reset
tran 5p 12n 0 5p
meas tran d_clk_qb_rise trig v(clk) val=0.6 rise=6 targ v(qb1) val=0.6 rise=1 td=5n
meas tran d_clk_qb_fall trig v(clk) val=0.6 rise=7 targ v(qb1) val=0.6 fall=1 td=6n
meas tran d_clk_q_rise trig v(clk) val=0.6 rise=7 targ v(q1) val=0.6 rise=1 td=6n
meas tran d_clk_q_fall trig v(clk) val=0.6 rise=6 targ v(q1) val=0.6 fall=1 td=5n
* qb rises (q falls) at the 6th rising clk edge and qb falls (q rises) at the 7th; each targ is the
* first such edge after 5 ns or 6 ns, so each delay is valid only when below 1 ns
* 2) toggle range of one stage (drive limited by the kit inverter above about 8 GHz)
set fl = ( 3e9 4e9 4.5e9 5e9 5.5e9 6e9 6.5e9 7e9 7.5e9 8e9 8.6e9 )
set tspc2_fmax = 0
foreach f $fl
  alterparam fck=$f
  reset
  let tstep = 0.02/$f
  let tstop = 60/$f
  tran $&tstep $&tstop 0 $&tstep
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(q2)=0.6 rise=5
  meas tran t2 when v(q2)=0.6 rise=12
  let ratio = (t2-t1)/7*$f
  echo "stage point fck = $f ratio_q2 = $&ratio"
  if abs(ratio-4) < 0.02
    set tspc2_fmax = $f
  end
end
echo "tspc2_fmax_toggle = $tspc2_fmax"
* 3) currents running (en = 1, fin = fcur) and stopped (en = 0)
alterparam fck=1e9
alterparam ven=1
reset
tran 10p 40n 0 10p
meas tran i_cml2cmos_run avg i(vdc) from=8n to=40n
meas tran i_tspc4_run avg i(vdt) from=8n to=40n
meas tran i_refdiv4_run avg i(vdr) from=8n to=40n
meas tran r1 when v(clk125)=0.6 rise=2
meas tran r2 when v(clk125)=0.6 rise=4
let refdiv4_ratio = (r2-r1)/2/2e-9
print refdiv4_ratio
meas tran c125min min v(clk125) from=8n to=40n
meas tran c125max max v(clk125) from=8n to=40n
meas tran f1 when v(fb)=0.6 rise=2
meas tran f2 when v(fb)=0.6 rise=4
let tspc4_ratio_at_fcur = (f2-f1)/2*2e9
print tspc4_ratio_at_fcur
alterparam ven=0
reset
tran 10p 24n 0 10p
meas tran i_cml2cmos_off avg i(vdc) from=16n to=24n
meas tran i_tspc4_off avg i(vdt) from=16n to=24n
meas tran fb_off_min min v(fb) from=16n to=24n
meas tran fb_off_max max v(fb) from=16n to=24n
meas tran ck_off_max max v(ck) from=16n to=24n
.endc
