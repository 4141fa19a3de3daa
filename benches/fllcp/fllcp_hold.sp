fllcp_hold: hold pulls the loop filter to mid-rail and lets go; filter 1.3 kohm + 13 pF, 0.8 pF across
* vctl starts at 0.30 V; hold rises at 2 ns (50 ohm, 40 ps edges) and falls at 402 ns. A 3 uA
* current (the stand-in for the sub-sampling pump's offset) flows into vctl while hold is high.
* Printed: settling time to within 5 mV of the held value, held value, and drift after release.
.option method=trap
vdc vdd_c 0 {vdd}
vdb vdd_b 0 {vdd}
iib vdd_b ib 50u
ven en 0 {vdd}
vz z 0 0
vh hh 0 pulse(0 {vdd} 2n 40p 40p 400n 1u)
rh hh hold 50
iofs 0 vctl pwl(0 3u 402n 3u 402.1n 0)
x1 vdd_c 0 z z en hold ib vctl fllcp
xc2 vctl 0 cap_cmim w=23.1u l=23.1u
xr1 vctl vr1 0 rppd w=2u l=9.8u b=0
xc1 vr1 0 cap_cmim w=93.1u l=93.1u
.ic v(vctl)=0.3 v(vr1)=0.3 v(xc1.1)=0.3 v(xc2.1)=0.3
.control
tran 0.1n 600n 0 1n
meas tran vheld find v(vctl) at=400n
let vlo = vheld - 5m
meas tran tset when v(vctl)=$&vlo rise=1
let tsn = (tset-2n)*1e9
echo "fllcp_hold_settle_5mv_ns = $&tsn"
echo "fllcp_hold_value_v = $&vheld"
meas tran vrel find v(vctl) at=405n
meas tran vend find v(vctl) at=600n
let drift = (vend-vrel)*1000
echo "fllcp_drift_after_release_mv_per_195ns = $&drift"
meas tran ihold avg i(vdc) from=300n to=400n
let ih = -ihold*1e6
echo "fllcp_supply_during_hold_ua = $&ih"
.endc
.end
