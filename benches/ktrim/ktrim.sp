ktrim: the loop filter's C1 branch resistance (lpf R1 + ktrim) at each code, and the trim's off-state leakage
* A deck bench (signoff's header puts the corner's models, supplies and every cell's netlist
* before it). By hand: `signoff sim CONFIG ktrim --corner typ` once the bench is in the
* configuration, or scripts/sim benches/ktrim/ktrim.sp CORNER RUNDIR.
* Circuit: nine copies of circuits/lpf.spice, each driven at vctl by its own source (0.6 V DC,
*   1 V AC), vss at ground. Copies 0 to 7 have c1b on a ktrim (circuits/ktrim.spice) set to code
*   K = 4 k2 + 2 k1 + k0 by tying its bits to vdd or vss; copy 8 has c1b on vss (R1 alone).
* Method: two .ac points, 1 kHz and 100 MHz; Y = -i(vinK) = j w C2 + 1 / (R + 1 / (j w C1)).
*   At 1 kHz Im(Y) / w is C1 + C2; at 100 MHz (w R C1 about 10 to 20) Re(Y) is about 1 / R. R, C1
*   and C2 are solved exactly from the two points, as benches/model-params.sh solves the output of
*   benches/params/lpf.sp (a = w (Ct - Im Y / w) / Re Y, C1 = Re Y (1 + a^2) / (w a), R = a / (w C1)),
*   so R here is what the loop model's table lpf_r1_code gets. The ladder's own node capacitance
*   (switch junctions, rppd, C1's bottom plates) is lumped into the solve; at the ladder's few
*   hundred ohms it moves R by well under 1 % at 100 MHz: at typ the solve reads code 7 at 1631.6
*   ohm against 1629.3 from DC runs of R1 and of the ladder alone (978.3 + 651.0; scratch,
*   build/x/ha/r-r1-typ and r-lad-typ), 0.14 % higher, and R1 alone the same as at DC.
* Figures (printed as name = value):
*   r_code0_ohm .. r_code7_ohm   the C1 branch's series resistance at each code
*   r1_alone_ohm                 R1 alone (copy 8), and ktrim0_ohm = r_code0 - r1_alone, the
*                                residue of the three on-switches
*   c1_pf, c2_pf                 C1 and C2 solved at code 3
*   step_min_ohm                 the smallest of the seven steps r_code(K+1) - r_code(K): > 0 is
*                                monotonic
*   step_err_max_pct             the largest |step - 90 ohm| / 90 ohm (against the ideal 90 ohm ladder)
*   step_dnl_max_pct             the largest |step - mean step| / mean step (the corner's own linearity)
*   code_err_max_pct             the largest |r_codeK - (1000 + 90 K)| / (1000 + 90 K) (the target at typ)
*   r_code3_err_pct              (r_code3 - 1270) / 1270
*   leak_pa                      off-state leakage: a ktrim alone at code 7 (all switches off), c1b held
*                                at 5 mV by a source (the ripple's scale at C1's cold plate), the sum of
*                                the three switches' drain currents in pA; leak_ppm the same as a part
*                                of the ladder's current
*   cpu_s                        this run's CPU time (scripts/ngspice-cpu.awk)
* Cost: two operating points and two .ac points; cpu_s 0.5 to 0.7 s at each corner
* (circuits/ktrim.spice).
* Runs and figures: in circuits/ktrim.spice's header (run folders named there).
vvdd vdd 0 {vdd}
* copies at codes 0 .. 7 (bits k2 k1 k0 from vdd / vss)
vin0 v0 0 dc 0.6 ac 1
xl0 v0 0 cb0 lpf
xk0 vdd 0 cb0 0 0 0 ktrim
vin1 v1 0 dc 0.6 ac 1
xl1 v1 0 cb1 lpf
xk1 vdd 0 cb1 0 0 vdd ktrim
vin2 v2 0 dc 0.6 ac 1
xl2 v2 0 cb2 lpf
xk2 vdd 0 cb2 0 vdd 0 ktrim
vin3 v3 0 dc 0.6 ac 1
xl3 v3 0 cb3 lpf
xk3 vdd 0 cb3 0 vdd vdd ktrim
vin4 v4 0 dc 0.6 ac 1
xl4 v4 0 cb4 lpf
xk4 vdd 0 cb4 vdd 0 0 ktrim
vin5 v5 0 dc 0.6 ac 1
xl5 v5 0 cb5 lpf
xk5 vdd 0 cb5 vdd 0 vdd ktrim
vin6 v6 0 dc 0.6 ac 1
xl6 v6 0 cb6 lpf
xk6 vdd 0 cb6 vdd vdd 0 ktrim
vin7 v7 0 dc 0.6 ac 1
xl7 v7 0 cb7 lpf
xk7 vdd 0 cb7 vdd vdd vdd ktrim
* R1 alone: c1b on vss
vin8 v8 0 dc 0.6 ac 1
xl8 v8 0 0 lpf
* leakage: a ktrim alone at code 7, c1b held at 5 mV
vlk clk 0 dc 5m
xkl vdd 0 clk vdd vdd vdd ktrim
.control
set noaskquit
ac lin 1 1k 1k
let w1 = 2 * pi * 1e3
foreach k 0 1 2 3 4 5 6 7 8
  let ct$k = imag(-i(vin$k)) / w1
end
setplot const
ac lin 1 100meg 100meg
let w2 = 2 * pi * 1e8
foreach k 0 1 2 3 4 5 6 7 8
  let y$k = -i(vin$k)
  let a$k = w2 * (ac1.ct$k - imag(y$k) / w2) / real(y$k)
  let c1$k = real(y$k) * (1 + a$k * a$k) / (w2 * a$k)
  let r$k = a$k / (w2 * c1$k)
  let c2$k = ac1.ct$k - c1$k
end
let r_code0_ohm = real(r0)
let r_code1_ohm = real(r1)
let r_code2_ohm = real(r2)
let r_code3_ohm = real(r3)
let r_code4_ohm = real(r4)
let r_code5_ohm = real(r5)
let r_code6_ohm = real(r6)
let r_code7_ohm = real(r7)
let r1_alone_ohm = real(r8)
let ktrim0_ohm = r_code0_ohm - r1_alone_ohm
let c1_pf = real(c13) * 1e12
let c2_pf = real(c23) * 1e12
* steps, their errors and the code error against 1000 + 90 K
let rv = vector(8)
let rv[0] = r_code0_ohm
let rv[1] = r_code1_ohm
let rv[2] = r_code2_ohm
let rv[3] = r_code3_ohm
let rv[4] = r_code4_ohm
let rv[5] = r_code5_ohm
let rv[6] = r_code6_ohm
let rv[7] = r_code7_ohm
let st = vector(7)
let ce = vector(8)
foreach k 0 1 2 3 4 5 6
  let st[$k] = rv[$k + 1] - rv[$k]
end
foreach k 0 1 2 3 4 5 6 7
  let ce[$k] = abs(rv[$k] - (1000 + 90 * $k)) / (1000 + 90 * $k) * 100
end
let step_min_ohm = vecmin(st)
let step_mean = mean(st)
let step_err_max_pct = vecmax(abs(st - 90)) / 90 * 100
let step_dnl_max_pct = vecmax(abs(st - step_mean)) / step_mean * 100
let code_err_max_pct = vecmax(ce)
let r_code3_err_pct = (r_code3_ohm - 1270) / 1270 * 100
echo "r_code0_ohm = $&r_code0_ohm"
echo "r_code1_ohm = $&r_code1_ohm"
echo "r_code2_ohm = $&r_code2_ohm"
echo "r_code3_ohm = $&r_code3_ohm"
echo "r_code4_ohm = $&r_code4_ohm"
echo "r_code5_ohm = $&r_code5_ohm"
echo "r_code6_ohm = $&r_code6_ohm"
echo "r_code7_ohm = $&r_code7_ohm"
echo "r1_alone_ohm = $&r1_alone_ohm"
echo "ktrim0_ohm = $&ktrim0_ohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "step_min_ohm = $&step_min_ohm"
echo "step_err_max_pct = $&step_err_max_pct"
echo "step_dnl_max_pct = $&step_dnl_max_pct"
echo "code_err_max_pct = $&code_err_max_pct"
echo "r_code3_err_pct = $&r_code3_err_pct"
* leakage of the off switches at code 7 (drain currents from the operating point of the .ac)
op
let ileak = abs(@n.xkl.xs0.nsg13_lv_nmos[ide]) + abs(@n.xkl.xs1.nsg13_lv_nmos[ide]) + abs(@n.xkl.xs2.nsg13_lv_nmos[ide])
let leak_pa = ileak * 1e12
let leak_ppm = ileak / abs(i(vlk)) * 1e6
echo "leak_pa = $&leak_pa"
echo "leak_ppm = $&leak_ppm"
* the run's own CPU time (user + system of this ngspice), a figure: cpu_s (scripts/ngspice-cpu.awk)
shell awk -f $ROOT/scripts/ngspice-cpu.awk
.endc
.end
