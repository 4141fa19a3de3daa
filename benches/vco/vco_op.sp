vco_op: operating point of the vco at code 8, vctl 0.6 V (bias voltages, supply currents, tail current)
* Run: scripts/sim benches/vco/vco_op.sp CORNER build/sim/vco/op-CORNER
vdd  vdd  0 {vdd}
vddh vddh 0 {vddh}
vss  vss  0 0
xv   vddh vss vctl tp tn b3 b2 b1 b0 ib_vco vco
xl   tp tn vddh coil
xrib vdd ib_vco vss rppd w=1u l=48.5u
vvc  vctl 0 0.6
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
.control
op
let ib_ua = -i(vdd)*1e6
let ivddh_ma = -i(vddh)*1e3
print ib_ua ivddh_ma v(ib_vco) v(xv.et) v(xv.nb) v(xv.nvg) v(xv.nsw) v(xv.bq1) v(xv.x0) v(xv.x3) v(xv.ra0)
.endc
.end
