retime_dec: pfd + retime (+ fllcp load) decisions for ref leading, lagging, frequency offsets, and a phase step
* Drives ref (500 MHz) and fb through 50 ohm with 40 ps edges; clk125 rises 250 ps after every
* fourth ref edge (the estimate of the reference divide-by-4 delay). Case ahead/behind: fb 300 ps after or
* before ref. Case fb_slow/fb_fast: fb period 2.04 ns / 1.96 ns (oscillator 2 % slow / fast). Case step: fb
* 300 ps late for ten cycles, then 300 ps early (edge n = 10 at 21 ns); the latency of dec_dn is measured.
* Counts are taken at clk125 falling edges (mid-cycle), after the first two clk125 cycles.
.option method=trap
.param dt=300p tper=2n sel=0
vdp vdd_p 0 {vdd}
vdc vdd_c 0 {vdd}
vdr vdd_r 0 {vdd}
ven en 0 {vdd}
vho hold 0 0
vdb vdd_b 0 {vdd}
iib vdd_b ib 50u
vr rr 0 pulse(0 {vdd} 1n 40p 40p 960p 2n)
vf ffp 0 pulse(0 {vdd} {1n+dt} 40p 40p {tper/2-40p} {tper})
vfs ffs 0 pwl(0 0
+ 1.3n 0 1.34n {vdd} 2.3n {vdd} 2.34n 0 3.3n 0 3.34n {vdd} 4.3n {vdd} 4.34n 0 5.3n 0 5.34n {vdd}
+ 6.3n {vdd} 6.34n 0 7.3n 0 7.34n {vdd} 8.3n {vdd} 8.34n 0 9.3n 0 9.34n {vdd} 10.3n {vdd} 10.34n 0
+ 11.3n 0 11.34n {vdd} 12.3n {vdd} 12.34n 0 13.3n 0 13.34n {vdd} 14.3n {vdd} 14.34n 0 15.3n 0
+ 15.34n {vdd} 16.3n {vdd} 16.34n 0 17.3n 0 17.34n {vdd} 18.3n {vdd} 18.34n 0 19.3n 0 19.34n {vdd}
+ 20.3n {vdd} 20.34n 0 20.7n 0 20.74n {vdd} 21.7n {vdd} 21.74n 0 22.7n 0 22.74n {vdd} 23.7n {vdd}
+ 23.74n 0 24.7n 0 24.74n {vdd} 25.7n {vdd} 25.74n 0 26.7n 0 26.74n {vdd} 27.7n {vdd} 27.74n 0
+ 28.7n 0 28.74n {vdd} 29.7n {vdd} 29.74n 0 30.7n 0 30.74n {vdd} 31.7n {vdd} 31.74n 0 32.7n 0
+ 32.74n {vdd} 33.7n {vdd} 33.74n 0 34.7n 0 34.74n {vdd} 35.7n {vdd} 35.74n 0 36.7n 0 36.74n {vdd}
+ 37.7n {vdd} 37.74n 0 38.7n 0 38.74n {vdd} 39.7n {vdd} 39.74n 0 40.7n 0 40.74n {vdd} 41.7n {vdd}
+ 41.74n 0 42.7n 0 42.74n {vdd} 43.7n {vdd} 43.74n 0 44.7n 0 44.74n {vdd} 45.7n {vdd} 45.74n 0
+ 46.7n 0 46.74n {vdd} 47.7n {vdd} 47.74n 0)
* select the pulse source (sel=0) or the step source (sel=1): a 50 ohm source resistor from each,
* the unused one opened by a 1 Gohm value
rfa ffp fb {50+sel*1e9}
rfb ffs fb {50+(1-sel)*1e9}
vk kk 0 pulse(0 {vdd} 1.25n 40p 40p 3.96n 8n)
rr rr ref 50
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
* each output feeds one flop of the logic (a kit flip-flop clocked by clk125)
xlu luq luqn clk dec_up vdd_r vdd_r 0 sg13g2_dfrbp_1
xld ldq ldqn clk dec_dn vdd_r vdd_r 0 sg13g2_dfrbp_1
.ic v(vctl)=0.6 v(vr1)=0.6
.control
set wr_singlescale
* ---- cases ahead, behind, slow, fast
let dts = vector(4)
compose dts values 300p (-300p) 0 0
let tps = vector(4)
compose tps values 2n 2n 2.04n 1.96n
let kc = 0
while kc < 4
  let dnow = dts[kc]
  let tnow = tps[kc]
  alterparam dt = $&dnow
  alterparam tper = $&tnow
  alterparam sel = 0
  reset
  if kc < 2
    tran 5p 50n 0 10p
    let vdd_now = v(vdd_p)[0]
    let vh = vdd_now/2
    let nsamp = 4
  else
    tran 5p 130n 0 10p
    let vdd_now = v(vdd_p)[0]
    let vh = vdd_now/2
    let nsamp = 14
  end
  let nup = 0
  let ndn = 0
  let nboth = 0
  let j = 0
  while j < nsamp
    let ts = 21.25n + j*8n
    meas tran su find v(dec_up) at=$&ts
    meas tran sd find v(dec_dn) at=$&ts
    if su > vh
      let nup = nup + 1
    end
    if sd > vh
      let ndn = ndn + 1
    end
    if su > vh
      if sd > vh
        let nboth = nboth + 1
      end
    end
    let j = j + 1
  end
  if kc = 0
    echo "ahead_samples = $&nsamp"
    echo "ahead_dec_up_count = $&nup"
    echo "ahead_dec_dn_count = $&ndn"
    echo "ahead_both_count = $&nboth"
  end
  if kc = 1
    echo "behind_samples = $&nsamp"
    echo "behind_dec_up_count = $&nup"
    echo "behind_dec_dn_count = $&ndn"
    echo "behind_both_count = $&nboth"
  end
  if kc = 2
    echo "fb_slow_samples = $&nsamp"
    echo "fb_slow_dec_up_count = $&nup"
    echo "fb_slow_dec_dn_count = $&ndn"
    echo "fb_slow_both_count = $&nboth"
  end
  if kc = 3
    echo "fb_fast_samples = $&nsamp"
    echo "fb_fast_dec_up_count = $&nup"
    echo "fb_fast_dec_dn_count = $&ndn"
    echo "fb_fast_both_count = $&nboth"
  end
  let kc = kc + 1
end
* ---- phase step, latency
alterparam sel = 1
reset
tran 5p 50n 0 10p
let vdd_now = v(vdd_p)[0]
let vh = vdd_now/2
meas tran t_dn_rise when v(dec_dn)=$&vh rise=1
meas tran t_up_fall when v(dec_up)=$&vh fall=1
let lat_dn = (t_dn_rise - 21n)/8n
let lat_up = (t_up_fall - 21n)/8n
echo "step_latency_dn_cycles = $&lat_dn"
echo "step_latency_up_cycles = $&lat_up"
.endc
.end
