sspd ripple, leakage, offset, kick-back, supply and compliance bench at 16 GHz, Tref = 2 ns
* Copies of pulser + sspd against one 500 MHz reference (1.2 V, 50 ps edges, 50 ohm). Each tank
* is two 16 GHz sines (DC vddh, amp peak each: 1.2 V peak differential), antiphase, 30 ohm each.
* A copy's timing dt is its tank's rising differential zero crossing after the ref source's
* mid-rail rise, as in the gain bench (source phase = -360 (dt/Ttank + 0.4) degrees, since the
* first ref edge is at 0.525 ns = 8.4 tank periods).
* The lock timing dtl is the zero crossing of the mean current with the loop's sign (a later
* tank crossing pushes vctl up, Kvco > 0), read from benches/sspd/sspd_gain.sp at each corner at
* vctl = 0.6 V; the corner is recognised by vdd (1.14 slow, 1.2 typ, 1.26 fast).
*  xa: tank at dtl, vctl loaded by the lpf block (its present values) with
*      its trim ktrim at code 3 on C1's cold plate, .ic 0.6 V, own supplies
*      -> ripple on vctl over the last reference cycle, drift per cycle (residual current),
*      supply current of the pulser and of the sspd
*  xb: no 16 GHz signal (tank pins at vddh through 30 ohm), vctl held at 0.6 V
*      -> offset current at zero input, kick-back on the tank pins
*  xd0..xd2: ss_en = 0 (pulser en and sspd en low), tank at dtl, vctl held at 0.25/0.6/0.95 V
*      -> current into vctl with the pump off (leakage)
*  xe1/xe2, xf1/xf2, xg1/xg2: tank at dtl -/+ 1.953 ps (an eighth of the tank period each way),
*      vctl held at 0.25, 0.6 and 0.95 V -> mean current at lock and slope at each end of the
*      vco's control range
* ib is a 50 uA bench current source standing in for the bias block's mirror output.
* Mean currents: charge over reference cycles 6 and 7 (4 ns) / 4 ns.
.option method=trap
.param ftank=16g amp=0.6
.param dtl={vdd < 1.17 ? dtls : (vdd > 1.23 ? dtlf : dtlt)}
.param dtlt=50.53p dtls=40.49p dtlf=17.27p ddt=1.953125p
vref refs 0 pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
vsup vdd 0 {vdd}
.subckt one vddp vdds refs vctl dt=0 amp=0.6 ens=1
vgnd vss 0 0
rref refs ref 50
ves enss 0 {ens*vdd}
res enss ens 1k
xpul vddp vss ref ens trk trkb pls plsb refo pulser
crefo refo vss 15f
* wire: trk, trkb, pls, plsb each about 50 um of Metal3 from the pulser to the sspd, 0.17 fF/um
cwt trk vss 8.5f
* wire: as above
cwtb trkb vss 8.5f
* wire: as above
cwp pls vss 8.5f
* wire: as above
cwpb plsb vss 8.5f
vtp tps 0 sin({vddh} {amp} {ftank} 0 0 {-360*(dt*ftank+0.4)})
vtn tns 0 sin({vddh} {amp} {ftank} 0 0 {180-360*(dt*ftank+0.4)})
rtp tps inp 30
rtn tns inn 30
iib vdds ib 50u
xs vdds vss inp inn trk trkb pls plsb ens ib vctl sspd
.ends one
vsp vddpa 0 {vdd}
vss1 vddsa 0 {vdd}
xa vddpa vddsa refs vca one dt={dtl}
* the filter with its trim as in the macro: lpf's C1 cold plate c1b on ktrim at code 3 (k2 = 0,
* k1 = k0 = 1, the logic's reset code), its bits tied to the rails
* (added with the trim; the figures of this deck's runs are from before it: with the trim it is
* not run, an operating-point check only, notes/ktrim-design.md)
xfl vca 0 cbfl lpf
xkfl vdd 0 cbfl 0 vdd vdd ktrim
.ic v(vca)=0.6 v(xfl.m)=0.6
vcb vcbx 0 0.6
vab vcb vcbx 0
xb vdd vdd refs vcb one amp=0
vcd0 vcd0x 0 0.25
vad0 vcd0 vcd0x 0
xd0 vdd vdd refs vcd0 one dt={dtl} ens=0
vcd1 vcd1x 0 0.6
vad1 vcd1 vcd1x 0
xd1 vdd vdd refs vcd1 one dt={dtl} ens=0
vcd2 vcd2x 0 0.95
vad2 vcd2 vcd2x 0
xd2 vdd vdd refs vcd2 one dt={dtl} ens=0
vce1 vce1x 0 0.25
vae1 vce1 vce1x 0
xe1 vdd vdd refs vce1 one dt={dtl-ddt}
vce2 vce2x 0 0.25
vae2 vce2 vce2x 0
xe2 vdd vdd refs vce2 one dt={dtl+ddt}
vcf1 vcf1x 0 0.6
vaf1 vcf1 vcf1x 0
xf1 vdd vdd refs vcf1 one dt={dtl-ddt}
vcf2 vcf2x 0 0.6
vaf2 vcf2 vcf2x 0
xf2 vdd vdd refs vcf2 one dt={dtl+ddt}
vcg1 vcg1x 0 0.95
vag1 vcg1 vcg1x 0
xg1 vdd vdd refs vcg1 one dt={dtl-ddt}
vcg2 vcg2x 0 0.95
vag2 vcg2 vcg2x 0
xg2 vdd vdd refs vcg2 one dt={dtl+ddt}
.tran 1p 14.6n
.control
set noaskquit
run
let tref = 2e-9
let t6 = 0.525e-9 + 5*tref
let t8 = t6 + 2*tref
let t7 = t6 + tref
* ripple and drift on the filter node over the last reference cycle (cycle 7)
meas tran vc_start find v(vca) at=$&t7
meas tran vc_end find v(vca) at=$&t8
meas tran vc_max max v(vca) from=$&t7 to=$&t8
meas tran vc_min min v(vca) from=$&t7 to=$&t8
meas tran vc_6 find v(vca) at=$&t6
let ripple_pp = vc_max - vc_min
let drift_c7 = vc_end - vc_start
let drift_c6 = vc_start - vc_6
echo "vctl_on_lpf_ripple_pp_V = $&ripple_pp"
echo "vctl_on_lpf_drift_cycle6_V = $&drift_c6 cycle7_V = $&drift_c7"
meas tran idd_pulser avg i(vsp) from=$&t6 to=$&t8
meas tran idd_sspd avg i(vss1) from=$&t6 to=$&t8
let ipul = -idd_pulser
let isspd = -idd_sspd
echo "supply_current_pulser_A = $&ipul"
echo "supply_current_sspd_A = $&isspd"
* kick-back on the tank pins with no 16 GHz signal, last cycle
meas tran kp_max max v(xb.inp) from=$&t7 to=$&t8
meas tran kp_min min v(xb.inp) from=$&t7 to=$&t8
let vdk = v(xb.inp) - v(xb.inn)
meas tran kd_max max vdk from=$&t7 to=$&t8
meas tran kd_min min vdk from=$&t7 to=$&t8
let kick_se_pp = kp_max - kp_min
let kick_diff_pp = kd_max - kd_min
echo "kickback_single_ended_pp_V = $&kick_se_pp"
echo "kickback_differential_pp_V = $&kick_diff_pp"
meas tran tks when v(xb.trk)=0.6 fall=7
let tk1 = tks - 50p
let tk2 = tks + 150p
meas tran qkick integ i(v.xb.vtp) from=$&tk1 to=$&tk2
echo "kickback_charge_per_sampling_edge_one_side_C = $&qkick"
meas tran qoff integ i(vab) from=$&t6 to=$&t8
let ioff = qoff/(2*tref)
echo "offset_zero_input_A = $&ioff"
meas tran ql0 integ i(vad0) from=$&t6 to=$&t8
meas tran ql1 integ i(vad1) from=$&t6 to=$&t8
meas tran ql2 integ i(vad2) from=$&t6 to=$&t8
let il0 = ql0/(2*tref)
let il1 = ql1/(2*tref)
let il2 = ql2/(2*tref)
echo "en_low_current_vctl_0p25_A = $&il0"
echo "en_low_current_vctl_0p60_A = $&il1"
echo "en_low_current_vctl_0p95_A = $&il2"
meas tran qe1 integ i(vae1) from=$&t6 to=$&t8
meas tran qe2 integ i(vae2) from=$&t6 to=$&t8
meas tran qf1 integ i(vaf1) from=$&t6 to=$&t8
meas tran qf2 integ i(vaf2) from=$&t6 to=$&t8
meas tran qg1 integ i(vag1) from=$&t6 to=$&t8
meas tran qg2 integ i(vag2) from=$&t6 to=$&t8
let ddt = 1.953125e-12
let wrad = 2*pi*16e9
let ie0 = (qe1+qe2)/(4*tref)
let if0 = (qf1+qf2)/(4*tref)
let ig0 = (qg1+qg2)/(4*tref)
let se = (qe2-qe1)/(2*tref)/(2*ddt)
let sf = (qf2-qf1)/(2*tref)/(2*ddt)
let sg = (qg2-qg1)/(2*tref)/(2*ddt)
let ke = se/wrad
let kf = sf/wrad
let kg = sg/wrad
let re = se/sf
let rg = sg/sf
echo "at_lock_mean_current_vctl_0p25_A = $&ie0 slope_A_per_s = $&se kpd_A_per_rad = $&ke ratio_to_0p6 = $&re"
echo "at_lock_mean_current_vctl_0p60_A = $&if0 slope_A_per_s = $&sf kpd_A_per_rad = $&kf"
echo "at_lock_mean_current_vctl_0p95_A = $&ig0 slope_A_per_s = $&sg kpd_A_per_rad = $&kg ratio_to_0p6 = $&rg"
.endc
.end
