tspc_range: input frequency range over which cml2cmos + tspc4 divide correctly by 4
* Source: differential sine at hdiv4's output levels (DC vddh-0.16 V, 0.28 V peak-to-peak
* single-ended, its smallest swing, at slow) behind 50 ohm; a sine has slower edges than hdiv4's
* CML square, so this is the harder input.
* Load of tspc4 out: one kit flip-flop clock pin (sg13g2_dfrbp_1), as at the pfd.
* Pass: the mean output period over 6 output cycles, after 24 output cycles of settling, equals
* 4 input periods within 0.5%, and out swings below 0.1 vdd and above 0.9 vdd over input cycles
* 96 to 128.
.param fin=2e9 amp=0.14 vcm={vddh-0.16}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vp sp 0 sin({vcm} {amp} {fin})
vn sn 0 sin({vcm} {-amp} {fin})
rp sp inp 50
rn sn inn 50
xc vdd 0 inp inn en ck cml2cmos
xd vdd 0 ck en fb tspc4
xff qf qfb fb 0 vdd vdd 0 sg13g2_dfrbp_1
.option method=trap
.control
set fl = ( 0.5e9 1e9 1.5e9 2e9 2.5e9 3e9 3.5e9 4e9 4.5e9 5e9 )
let fpass_lo = 0
let fpass_hi = 0
foreach f $fl
  alterparam fin=$f
  reset
  let tstep = 0.02/$f
  let tstop = 128/$f
  tran $&tstep $&tstop 0 $&tstep
  let t1 = 0
  let t2 = 0
  let vmin = 1
  let vmax = 0
  meas tran t1 when v(fb)={vdd/2} rise=25
  meas tran t2 when v(fb)={vdd/2} rise=31
  let tm = 96/$f
  meas tran vmin min v(fb) from=$&tm to=$&tstop
  meas tran vmax max v(fb) from=$&tm to=$&tstop
  let ratio = (t2-t1)/6*$f
  let vd = v(vdd)[0]
  let ok = 0
  if abs(ratio-4) < 0.02
    if vmin < 0.1*vd
      if vmax > 0.9*vd
        let ok = 1
      end
    end
  end
  echo "point fin = $f ratio = $&ratio ok = $&ok"
  if ok
    if fpass_lo = 0
      let fpass_lo = $f
    end
    let fpass_hi = $f
  end
end
echo "div4_fmin = $&fpass_lo"
echo "div4_fmax = $&fpass_hi"
.endc
