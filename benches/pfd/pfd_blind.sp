pfd_blind: blind time of the pfd after a comparison (the shortest gap from the later edge to the next edge that still registers)
* ref and fb at 500 MHz through 50 ohm with 40 ps edges; fb follows ref by 2 ns - gap, so each fb
* edge comes "gap" before the next ref edge. While that ref edge registers, up is high for
* (2 ns - gap) plus the reset pulse and dn only for the reset pulse (average of up above that of
* dn); when it falls in the blind time after the reset, the detector re-pairs the edges and reports
* fb leading by "gap" instead (dn wider than up). Gaps 1.6 ns down to 0.5 ns in 25 ps steps. up and dn are loaded as in the macro (fllcp and retime inputs).
.option method=trap
.param dt=1.0n
vdd vdd 0 {vdd}
ven en 0 {vdd}
vr rr 0 pulse(0 {vdd} 1n 40p 40p 960p 2n)
vf ff 0 pulse(0 {vdd} {1n+dt} 40p 40p 960p 2n)
rr rr ref 50
rf ff fb 50
x1 vdd 0 ref fb en up dn pfd
vdb vdd_b 0 {vdd}
iib vdd_b ib 50u
vz z 0 0
xcp vdd 0 up dn en z ib vctl fllcp
vc vctl 0 0.6
xrt vdd 0 up dn ck dec_up dec_dn retime
vck ck 0 0
.control
let gaps = vector(45)
let k = 0
while k < 45
  let gaps[k] = 1600p - k*25p
  let k = k + 1
end
let ok = vector(45)
let k = 0
while k < 45
  let gnow = gaps[k]
  let dnow = 2n - gnow
  alterparam dt = $&dnow
  reset
  tran 5p 12n 0 10p
  let vdd_now = v(vdd)[0]
  meas tran vup avg v(up) from=4n to=12n
  meas tran vdn avg v(dn) from=4n to=12n
  let ok[k] = (vup-vdn)/vdd_now
  let k = k + 1
end
let k = 0
let blind = 0
while k < 44
  if blind = 0
    if ok[k+1] < 0
      if ok[k] > 0
        let blind = (gaps[k] + gaps[k+1])/2*1e12
      end
    end
  end
  let k = k + 1
end
let first = ok[0]
let last = ok[44]
echo "pfd_up_minus_dn_duty_at_gap_1600ps = $&first"
echo "pfd_up_minus_dn_duty_at_gap_500ps = $&last"
echo "pfd_blind_time_ps = $&blind"
.endc
.end
