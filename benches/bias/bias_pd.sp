bias_pd: start-up of bias on a vdd ramp, power-down and restart on pd pulses
* vdd ramps from 0 to {vdd} in 100 ns with pd = 0; pd comes from a PULSE behind 50 ohm
* through two kit inverters (sg13g2_inv_1), as from the control logic:
*   pd = 1 from 2.0 us to 3.0 us (long power-down), then pd = 1 from 4.0 us for 20 ns
*   (short pulse), then pd = 1 from 5.0 us for 2 ns (glitch).
* Loads as in benches/bias/bias_dc.sp (diodes on every output, each through a 0 V ammeter).
* Printed: ib_*_on (uA, mean over 1.8-1.9 us), ib_*_off (uA, mean over 2.8-2.9 us),
* t_start (ns from t = 0 to ib_ss within 2 % of its final value), t_restart (ns from the
* falling pd edge at 3.0 us to ib_ss and ib_buf within 2 %), t_restart_short and
* t_restart_glitch (the same after the 20 ns and the 2 ns pulses), ib_ss_peak and ib_buf_peak (uA, the
* largest currents after 3 us, for overshoot), ib_ss_end (uA, at the end).
.option method=trap
vsup vdd 0 PWL(0 0 100n {vdd})
vsuph vddh 0 {vddh}
vpd pdsrc 0 PWL(0 0 2u 0 2.00005u {vdd} 3u {vdd} 3.00005u 0 4u 0 4.00005u {vdd} 4.02u {vdd} 4.02005u 0
+ 5u 0 5.00005u {vdd} 5.002u {vdd} 5.00205u 0)
rpd pdsrc pdin 50
xi1 pdm pdin vdd 0 sg13g2_inv_1
xi2 pd pdm vdd 0 sg13g2_inv_1
xb vdd vddh 0 pd p_ss p_vco p_div p_buf p_fll bias
vm1 p_ss d_ss 0
vm2 p_vco d_vco 0
vm3 p_div d_div 0
vm4 p_buf d_buf 0
vm5 p_fll d_fll 0
xdss d_ss d_ss 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
xdfl d_fll d_fll 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xqvc d_vco d_vco 0 0 npn13G2 Nx=1
xqdv d_div d_div e_div 0 npn13G2 Nx=1
xrdv e_div 0 0 rppd w=1u l=9u b=0
xqb1 d_buf d_buf e_b1 0 npn13G2 Nx=1
xrb1 e_b1 0 0 rppd w=1u l=9u b=0
xqb2 d_buf d_buf e_b2 0 npn13G2 Nx=1
xrb2 e_b2 0 0 rppd w=1u l=9u b=0
.tran 0.5n 5.8u 0 1n
.control
run
meas tran ib_ss_on  avg i(vm1) from=1.8u to=1.9u
meas tran ib_vco_on avg i(vm2) from=1.8u to=1.9u
meas tran ib_div_on avg i(vm3) from=1.8u to=1.9u
meas tran ib_buf_on avg i(vm4) from=1.8u to=1.9u
meas tran ib_fll_on avg i(vm5) from=1.8u to=1.9u
meas tran ib_ss_off  avg i(vm1) from=2.8u to=2.9u
meas tran ib_vco_off avg i(vm2) from=2.8u to=2.9u
meas tran ib_div_off avg i(vm3) from=2.8u to=2.9u
meas tran ib_buf_off avg i(vm4) from=2.8u to=2.9u
meas tran ib_fll_off avg i(vm5) from=2.8u to=2.9u
meas tran i_vdd_off avg i(vsup) from=2.8u to=2.9u
meas tran ib_ss_end avg i(vm1) from=5.7u to=5.8u
meas tran ib_ss_peak max i(vm1) from=3u to=5.8u
meas tran ib_buf_peak max i(vm4) from=3u to=5.8u
* settling: the last time in each window at which ib_ss or ib_buf is more than 2 % away from
* its on value (ib_*_on); "out" is 1 where either is outside the band
let t = time
let ess = abs(i(vm1) - ib_ss_on) - 0.02*ib_ss_on
let ebf = abs(i(vm4) - ib_buf_on) - 0.02*ib_buf_on
let out = (ess gt 0) + (ebf gt 0)
let out = out gt 0
let w0 = (t lt 1.9e-6)
let w1 = (t gt 3e-6) * (t lt 3.95e-6)
let w2 = (t gt 4.02e-6) * (t lt 4.95e-6)
let w3 = (t gt 5.002e-6)
let t_start = vecmax(out*w0*t)*1e9
let t_restart = (vecmax(out*w1*t) - 3e-6)*1e9
let t_restart_short = (vecmax(out*w2*t) - 4.02e-6)*1e9
let t_restart_glitch = (vecmax(out*w3*t) - 5.002e-6)*1e9
let v1 = ib_ss_on*1e6
let v2 = ib_vco_on*1e6
let v3 = ib_div_on*1e6
let v4 = ib_buf_on*1e6
let v5 = ib_fll_on*1e6
echo "ib_ss_on = $&v1"
echo "ib_vco_on = $&v2"
echo "ib_div_on = $&v3"
echo "ib_buf_on = $&v4"
echo "ib_fll_on = $&v5"
let v1 = ib_ss_off*1e6
let v2 = ib_vco_off*1e6
let v3 = ib_div_off*1e6
let v4 = ib_buf_off*1e6
let v5 = ib_fll_off*1e6
let v6 = -i_vdd_off*1e6
echo "ib_ss_off = $&v1"
echo "ib_vco_off = $&v2"
echo "ib_div_off = $&v3"
echo "ib_buf_off = $&v4"
echo "ib_fll_off = $&v5"
echo "i_vdd_off = $&v6"
let v1 = ib_ss_peak*1e6
let v2 = ib_buf_peak*1e6
let v3 = ib_ss_end*1e6
echo "ib_ss_peak = $&v1"
echo "ib_buf_peak = $&v2"
echo "ib_ss_end = $&v3"
echo "t_start = $&t_start"
echo "t_restart = $&t_restart"
echo "t_restart_short = $&t_restart_short"
echo "t_restart_glitch = $&t_restart_glitch"
.endc
.end
