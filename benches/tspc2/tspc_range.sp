tspc_range: input frequency range over which cml2cmos + tspc16 divide correctly by 16
* Source: differential sine at vddh levels (DC vddh-0.2 V, 0.4 V peak-to-peak single-ended) behind
* 50 ohm per side, like the CML divide-by-2 output. A second cml2cmos (en on, output unloaded) sits
* on the same pair as the dummy load it is in the PLL, so each source side sees two inputs.
* Load of tspc16 out: one kit flip-flop clock pin (sg13g2_dfrbp_1), as at the pfd.
* Pass: the mean output period over 6 output cycles, after 48 input cycles of settling, equals
* 16 input periods within 0.5%, and out swings below 0.1 vdd and above 0.9 vdd.
.param fin=8e9 amp=0.2 vcm={vddh-0.2}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vp sp 0 sin({vcm} {amp} {fin})
vn sn 0 sin({vcm} {-amp} {fin})
rp sp inp 50
rn sn inn 50
xc vdd 0 inp inn en ck cml2cmos
xcd vdd 0 inp inn en ckd cml2cmos
xd vdd 0 ck en fb tspc16
xff qf qfb fb 0 vdd vdd 0 sg13g2_dfrbp_1
.option method=trap
.control
set fl = ( 1e9 2e9 3e9 4e9 4.5e9 5e9 5.5e9 6e9 7e9 8e9 8.6e9 10e9 )
let fpass_lo = 0
let fpass_hi = 0
foreach f $fl
  alterparam fin=$f
  reset
  let tstep = 0.02/$f
  let tstop = 160/$f
  tran $&tstep $&tstop 0 $&tstep
  let t1 = 0
  let t2 = 0
  let vmin = 1
  let vmax = 0
  meas tran t1 when v(fb)={vdd/2} rise=3
  meas tran t2 when v(fb)={vdd/2} rise=9
  let tm = 48/$f
  meas tran vmin min v(fb) from=$&tm to=$&tstop
  meas tran vmax max v(fb) from=$&tm to=$&tstop
  let ratio = (t2-t1)/6*$f
  let vd = v(vdd)[0]
  let ok = 0
  if abs(ratio-16) < 0.08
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
echo "div16_fmin = $&fpass_lo"
echo "div16_fmax = $&fpass_hi"
.endc
