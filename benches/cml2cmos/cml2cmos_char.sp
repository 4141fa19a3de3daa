cml2cmos_char: cml2cmos output swing and duty cycle against input frequency, input capacitance, supply current
* Source: differential sine at hdiv4's output levels (DC vddh-0.16 V, 0.28 V peak-to-peak per side,
* the smallest hdiv4 swing, at slow) behind 50 ohm; a sine has slower edges than hdiv4's CML square,
* so this is the harder input. out loads the clk pin of a tspc4 (its real load). The second input's
* chain is loaded as inside.
* Duty = high time / period of out at vdd/2, over the 40th output cycle (blank when out does not
* cross vdd/2). Swing, current: over input cycles 40 to 59.5 (the run ends at 60).
* Input capacitance: small-signal AC at 2 GHz, source applied straight to inp (inn held by its
* 50 ohm at the CML DC level), Cin = Im(I)/(2 pi f).
.param fin=2e9 amp=0.14 vcm={vddh-0.16}
vdd vdd 0 {vdd}
vdc vddc 0 {vdd}
vda vdda 0 {vdd}
ven en 0 {vdd}
vp sp 0 sin({vcm} {amp} {fin})
vn sn 0 sin({vcm} {-amp} {fin})
rp sp inp 50
rn sn inn 50
xc vddc 0 inp inn en ck cml2cmos
xd vdd 0 ck en fb tspc4
* AC input-capacitance fixture (separate instance)
vac acin 0 dc {vcm} ac 1
vacn acn 0 dc {vcm}
rac acn acinn 50
xca vdda 0 acin acinn en ckac cml2cmos
.option method=trap
.control
ac lin 1 2e9 2e9
let cin_inp = abs(imag(i(vac)))/(2*pi*2e9)
print cin_inp
set fl = ( 1e9 1.5e9 2e9 2.5e9 3e9 3.5e9 4e9 5e9 )
foreach f $fl
  alterparam fin=$f
  reset
  let tstep = 0.02/$f
  let tstop = 60/$f
  tran $&tstep $&tstop 0 $&tstep
  let tr1 = 0
  let tf1 = 0
  let tr2 = 0
  let ckmin = 0
  let ckmax = 0
  let idd = 0
  meas tran tr1 when v(ck)=0.6 rise=40
  meas tran tf1 when v(ck)=0.6 fall=40
  meas tran tr2 when v(ck)=0.6 rise=41
  let tm = 40/$f
  let tend = 59.5/$f
  meas tran ckmin min v(ck) from=$&tm to=$&tend
  meas tran ckmax max v(ck) from=$&tm to=$&tend
  meas tran idd avg i(vdc) from=$&tm to=$&tend
  let duty = (tf1-tr1)/(tr2-tr1)
  if tf1 < tr1
    let duty = 1-(tr1-tf1)/(tr2-tr1)
  end
  let vd = v(vdd)[0]
  let swing_ok = 0
  if ckmin < 0.1*vd
    if ckmax > 0.9*vd
      let swing_ok = 1
    end
  end
  echo "char fin = $f out_min = $&ckmin out_max = $&ckmax swing_ok = $&swing_ok duty = $&duty i_cml2cmos = $&idd"
end
.endc
