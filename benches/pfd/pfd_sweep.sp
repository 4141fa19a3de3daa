pfd_sweep: pfd + fllcp + retime at 500 MHz, phase offset swept -1 .. +1 ns
.option method=trap
.param dt=0
vdp vdd_p 0 {vdd}
vdc vdd_c 0 {vdd}
vdr vdd_r 0 {vdd}
ven en 0 {vdd}
vho hold 0 0
vdb vdd_b 0 {vdd}
iib vdd_b ib 50u
vr rr 0 pulse(0 {vdd} 1n 40p 40p 960p 2n)
vf ff 0 pulse(0 {vdd} {1n+dt} 40p 40p 960p 2n)
vk kk 0 pulse(0 {vdd} 1.25n 40p 40p 3.96n 8n)
rr rr ref 50
rf ff fb 50
rk kk clk 50
xpfd vdd_p 0 ref fb en up dn pfd
xcp vdd_c 0 up dn en hold ib vcp fllcp
xrt vdd_r 0 up dn clk dec_up dec_dn retime
vq vcp vctl 0
xc2 vctl 0 cap_cmim w=23.1u l=23.1u
xr1 vctl vr1 0 rppd w=2u l=9.8u b=0
xc1 vr1 0 cap_cmim w=93.1u l=93.1u
* load of dec_up/dec_dn: logic flop input and 200 um route
* wire: 200 um Metal2 at 0.17 fF/um to the logic (guessed length)
cwu dec_up 0 34f
* wire: 200 um Metal2 at 0.17 fF/um to the logic (guessed length)
cwd dec_dn 0 34f
* each output feeds one flop of the logic (a kit flip-flop clocked by clk125)
xlu luq luqn clk dec_up vdd_r vdd_r 0 sg13g2_dfrbp_1
xld ldq ldqn clk dec_dn vdd_r vdd_r 0 sg13g2_dfrbp_1
.ic v(vctl)=0.6 v(vr1)=0.6
.control
set wr_singlescale
let dtv = vector(25)
compose dtv values (-1000p) (-700p) (-500p) (-350p) (-300p) (-275p) (-250p) (-225p) (-200p) (-175p) (-150p) (-100p) 0 100p 150p 175p 200p 225p 250p 275p 300p 350p 500p 700p 1000p
let qv = vector(25)
let k = 0
while k < length(dtv)
  let dnow = dtv[k]
  alterparam dt = $&dnow
  reset
  tran 5p 18.5n 0 10p
  let vdd_now = v(vdd_p)[0]
  let vh = vdd_now/2
  meas tran qint integ i(vq) from=5n to=13n
  meas tran du find v(dec_up) at=18.2n
  meas tran dd find v(dec_dn) at=18.2n
  let qv[k] = qint/4*1e15
  let qpc = qv[k]
  let dps = dnow*1e12
  meas tran ip avg i(vdp) from=5n to=13n
  meas tran ic avg i(vdc) from=5n to=13n
  meas tran ir avg i(vdr) from=5n to=13n
  let ipu = -ip*1e6
  let icu = -ic*1e6
  let iru = -ir*1e6
  echo "dphi_ps = $&dps  q_fc = $&qpc  dec_up = $&du  dec_dn = $&dd  i_pfd_ua = $&ipu  i_fllcp_ua = $&icu  i_retime_ua = $&iru"
  if k = 12
    meas tran wup trig v(up) val=$&vh rise=3 targ v(up) val=$&vh fall=3
    meas tran wdn trig v(dn) val=$&vh rise=3 targ v(dn) val=$&vh fall=3
    meas tran trst trig v(dn) val=$&vh rise=3 targ v(xpfd.rstb) val=$&vh fall=3
    meas tran tcq trig v(ref) val=$&vh rise=3 targ v(up) val=$&vh rise=3
    meas tran upmax max v(up) from=5n to=6n
    meas tran qref integ i(vr) from=4.9n to=5.7n
    let cref = -qref/vdd_now*1e15
    meas tran qfb integ i(vf) from=4.9n to=5.7n
    let cfb = -qfb/vdd_now*1e15
    let wupp = wup*1e12
    let wdnp = wdn*1e12
    let trstp = trst*1e12
    let tcqp = tcq*1e12
    let upmaxr = upmax/vdd_now
    echo "pfd_min_pulse_up_ps = $&wupp"
    echo "pfd_min_pulse_dn_ps = $&wdnp"
    echo "pfd_reset_delay_ps = $&trstp"
    echo "pfd_ref_to_up_ps = $&tcqp"
    echo "pfd_up_peak_over_vdd = $&upmaxr"
    echo "pfd_ref_charge_cap_ff = $&cref"
    echo "pfd_fb_charge_cap_ff = $&cfb"
    echo "pfd_supply_ua_at_zero = $&ipu"
    echo "retime_supply_ua_at_zero = $&iru"
    echo "fllcp_supply_ua_at_zero = $&icu"
  end
  let k = k + 1
end
* dead-zone edges: the phase difference at which the charge per comparison crosses 1 fC (linear
* interpolation between sweep points), on each side of zero; pump current from the slope between
* 500 ps and 1 ns (outside the dead zone and the charge-sharing step at its edge)
let kz = 12
let j = kz
let dzp = 0
while j < length(dtv) - 1
  if dzp = 0
    if qv[j+1] > 1
      let dzp = (dtv[j] + (1 - qv[j])*(dtv[j+1]-dtv[j])/(qv[j+1]-qv[j]))*1e12
    end
  end
  let j = j + 1
end
let j = kz
let dzn = 0
while j > 0
  if dzn = 0
    if qv[j-1] < -1
      let dzn = -(dtv[j] + (-1 - qv[j])*(dtv[j-1]-dtv[j])/(qv[j-1]-qv[j]))*1e12
    end
  end
  let j = j - 1
end
let i_src = (qv[24]-qv[22])/500*1000
let i_snk = (qv[2]-qv[0])/500*1000
let qz = vecmax(abs(qv[10,14]))
echo "fllcp_dead_zone_pos_ps = $&dzp"
echo "fllcp_dead_zone_neg_ps = $&dzn"
echo "fllcp_source_ua_from_slope = $&i_src"
echo "fllcp_sink_ua_from_slope = $&i_snk"
echo "fllcp_max_abs_charge_within_150ps_fc = $&qz"
.endc
.end
