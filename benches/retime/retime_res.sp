retime_res: resolution of retime's capture flops: capture state against the phase difference of ref and fb
* pfd + retime as in benches/pfd/pfd_sweep.sp (fllcp on the pfd outputs as the real load); ref and fb at
* 500 MHz through 50 ohm with 40 ps edges, fb delayed by dt. The capture outputs ca (ref first) and
* cb (fb first) inside retime are read at 6.9 ns, after three comparisons.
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
xcp vdd_c 0 up dn en hold ib vctl fllcp
xrt vdd_r 0 up dn clk dec_up dec_dn retime
xc2 vctl 0 cap_cmim w=23.1u l=23.1u
xr1 vctl vr1 0 rppd w=2u l=9.8u b=0
xc1 vr1 0 cap_cmim w=93.1u l=93.1u
* wire: 200 um Metal2 at 0.17 fF/um from retime to the logic (guessed length)
cwu dec_up 0 34f
* wire: 200 um Metal2 at 0.17 fF/um from retime to the logic (guessed length)
cwd dec_dn 0 34f
xlu luq luqn clk dec_up vdd_r vdd_r 0 sg13g2_dfrbp_1
xld ldq ldqn clk dec_dn vdd_r vdd_r 0 sg13g2_dfrbp_1
.ic v(vctl)=0.6 v(vr1)=0.6
.control
let dtv = vector(13)
compose dtv values (-200p) (-150p) (-125p) (-100p) (-75p) (-50p) 0 50p 75p 100p 125p 150p 200p
let k = 0
let res_pos = 0
let res_neg = 0
while k < length(dtv)
  let dnow = dtv[k]
  alterparam dt = $&dnow
  reset
  tran 2p 7n 0 4p
  let vh = v(vdd_r)[0]/2
  meas tran ca find v(xrt.ca) at=6.9n
  meas tran cb find v(xrt.cb) at=6.9n
  let dps = dnow*1e12
  echo "res point dphi_ps = $&dps ca = $&ca cb = $&cb"
  if dnow > 0
    if ca > vh
      if res_pos = 0
        let res_pos = dps
      end
    end
  end
  if dnow < 0
    if cb > vh
      let res_neg = dps
    end
  end
  let k = k + 1
end
* smallest swept |dt| on each side that gave the decision (ca for ref first, cb for fb first)
echo "retime_res_ref_first_ps = $&res_pos"
echo "retime_res_fb_first_ps = $&res_neg"
.endc
.end
