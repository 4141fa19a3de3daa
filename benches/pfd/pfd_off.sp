pfd_off: pfd, fllcp and retime with en = 0 (fll_en low): supply currents and current into vctl
* As in the PLL after the hand-over: ref keeps running at 500 MHz (the pulser's refo runs always;
* here through 50 ohm with 40 ps edges), fb sits at vdd (the helper divider with en = 0 holds out = 1, as tspc16 did when this ran; through
* 50 ohm) and clk125 keeps running; hold = 0. vctl is forced to 0.25, 0.60 and 0.95 V by
* vc, whose current is the pump's current into the filter. Each block has its own vdd source.
* The fllcp bias current (50 uA into ib) comes from its own rail and is not counted.
.option method=trap
.param vcv=0.6
vdp vdd_p 0 {vdd}
vdc vdd_c 0 {vdd}
vdr vdd_r 0 {vdd}
ven en 0 0
vho hold 0 0
vdb vdd_b 0 {vdd}
iib vdd_b ib 50u
vr rr 0 pulse(0 {vdd} 1n 40p 40p 960p 2n)
vf ff 0 {vdd}
vk kk 0 pulse(0 {vdd} 1.25n 40p 40p 3.96n 8n)
rr rr ref 50
rf ff fb 50
rk kk clk 50
xpfd vdd_p 0 ref fb en up dn pfd
xcp vdd_c 0 up dn en hold ib vctl fllcp
xrt vdd_r 0 up dn clk dec_up dec_dn retime
vc vctl 0 {vcv}
* wire: 200 um Metal2 at 0.17 fF/um from retime to the logic (guessed length)
cwu dec_up 0 34f
* wire: 200 um Metal2 at 0.17 fF/um from retime to the logic (guessed length)
cwd dec_dn 0 34f
xlu luq luqn clk dec_up vdd_r vdd_r 0 sg13g2_dfrbp_1
xld ldq ldqn clk dec_dn vdd_r vdd_r 0 sg13g2_dfrbp_1
.control
let vcs = vector(3)
compose vcs values 0.25 0.6 0.95
let k = 0
while k < 3
  let vnow = vcs[k]
  alterparam vcv = $&vnow
  reset
  tran 5p 24n 0 10p
  meas tran ip avg i(vdp) from=8n to=24n
  meas tran ic avg i(vdc) from=8n to=24n
  meas tran ir avg i(vdr) from=8n to=24n
  meas tran iv avg i(vc) from=8n to=24n
  meas tran ivmax max i(vc) from=8n to=24n
  meas tran ivmin min i(vc) from=8n to=24n
  meas tran upmax max v(up) from=8n to=24n
  meas tran dnmax max v(dn) from=8n to=24n
  let ipu = -ip*1e6
  let icn = -ic*1e9
  let iru = -ir*1e6
  let ivn = iv*1e9
  let vcp = vnow*1000
  echo "off vctl_mv = $&vcp  i_pfd_ua = $&ipu  i_fllcp_na = $&icn  i_retime_ua = $&iru  i_into_vctl_na = $&ivn  up_max = $&upmax  dn_max = $&dnmax"
  let k = k + 1
end
.endc
.end
