vco_stress: device voltages of the vco at its largest swing (code 0, vctl 0.95 V) and with every cell on (code 15)
* Run: scripts/sim benches/vco/vco_stress.sp CORNER build/sim/vco/stress-CORNER
* ib from the bias block (pd = 0; the other outputs loaded by diodes like their blocks' own).
.param bit=0
vdd  vdd  0 {vdd}
vddh vddh 0 {vddh}
vss  vss  0 0
vpd  pd   0 0
xb   vdd vddh vss pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xlss ib_ss ib_ss vss vss sg13_lv_nmos w=6u l=0.5u ng=2
xlfl ib_fll ib_fll vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xqdv ib_div ib_div ndv vss npn13G2 Nx=1
xrdv ndv vss vss rppd w=1u l=9u
xqb1 ib_buf ib_buf nb1 vss npn13G2 Nx=1
xrb1 nb1 vss vss rppd w=1u l=9u
xqb2 ib_buf ib_buf nb2 vss npn13G2 Nx=1
xrb2 nb2 vss vss rppd w=1u l=9u
xv   vddh vss vctl tp tn b3 b2 b1 b0 ib_vco vco
xl   tp tn vddh coil
vvc  vcs 0 0.95
xrvc vcs vctl vss rppd w=1u l=3.6u
xcvc vctl vss cap_cmim w=36u l=36u
vb3 b3 0 {vdd*bit}
vb2 b2 0 {vdd*bit}
vb1 b1 0 {vdd*bit}
vb0 b0 0 {vdd*bit}
cdp tp vss 15f
cdn tn vss 15f
csp tp vss 10f
csn tn vss 10f
* wire: tank nodes to the /2 and the sampler, about 150 um of Metal5 a side at 0.09 fF/um (setRC.tcl) plus vias, 15 fF
cwp tp vss 15f
cwn tn vss 15f
.ic v(tp)={vddh+0.003} v(tn)={vddh-0.003}
.option method=trap
.control
foreach bb 0 1
alterparam bit=$bb
reset
tran 1p 6n 0 1p
linearize v(tp) v(tn) v(xv.bq1) v(xv.et) v(xv.gv1) v(vctl) v(xv.x3) v(xv.y3) v(xv.g3) i(vddh)
let win = time ge 3.5n
let m = 1 - win
let vd = (v(tp) - v(tn))*win
let amp = (vecmax(vd) - vecmin(vd))/2
let vce_max = vecmax((v(tp) - v(xv.et))*win)
let vbc_fwd_max = vecmax((v(xv.bq1) - v(tp))*win - 9*m)
let vbe_rev_max = vecmax((v(xv.et) - v(xv.bq1))*win - 9*m)
let vtp_max = vecmax(v(tp)*win)
let var_vgs_max = vecmax(abs(v(xv.gv1) - v(vctl))*win)
let var_vgb_max = vecmax(v(xv.gv1)*win)
let sw_vds_max = vecmax(abs(v(xv.x3) - v(xv.y3))*win)
let sw_vgd_max = vecmax(abs(v(xv.x3) - v(xv.g3))*win)
let sw_vx_min = vecmin(v(xv.x3)*win + 9*m)
let ivddh_ma = -mean(i(vddh))*1e3
echo "bits=$bb"
print amp vce_max vbc_fwd_max vbe_rev_max vtp_max var_vgs_max var_vgb_max sw_vds_max sw_vgd_max sw_vx_min ivddh_ma
destroy all
end
.endc
.end
