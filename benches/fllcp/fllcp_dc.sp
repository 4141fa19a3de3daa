fllcp_dc: helper pump current against vctl, hold strength and mid-rail, leakage with hold off, supply currents
* x1: pump with vctl forced by vc (current into the filter = i(vc), positive = sourced by the pump).
* x2: hold test, vctl2 loaded only by iofs (the stand-in for the sub-sampling pump's offset current).
* The 50 uA bias currents come from their own rail (vdd_b) so that i(vdc) is the block's own supply.
* up and dn are held static here (the PFD never does so; this gives the pump's DC current).
vdc vdd_c 0 {vdd}
vdb vdd_b 0 {vdd}
iib1 vdd_b ib1 50u
iib2 vdd_b ib2 50u
ven en 0 {vdd}
vho hold 0 0
vup up 0 0
vdn dn 0 0
vc vctl 0 0.6
x1 vdd_c 0 up dn en hold ib1 vctl fllcp
vho2 hold2 0 {vdd}
ven2 en2 0 {vdd}
vz2 z2 0 0
iofs 0 vctl2 0
x2 vdd_c2 0 z2 z2 en2 hold2 ib2 vctl2 fllcp
vdc2 vdd_c2 0 {vdd}
.control
op
let vdd_now = v(vdd_c)
set vddstr = "$&vdd_now"
let iidle = -i(vdc)*1e6
let vib = v(ib1)
let ihold = -i(vdc2)*1e6
let vmid = v(vctl2)
echo "fllcp_supply_idle_ua = $&iidle"
echo "fllcp_supply_hold_ua = $&ihold"
echo "fllcp_ib_pin_v = $&vib"
echo "fllcp_hold_mid_v = $&vmid"
let vmid_over_vdd = vmid/vdd_now
echo "fllcp_hold_mid_over_vdd = $&vmid_over_vdd"
* hold strength: -3, 0, +3 uA of offset into the held node
dc iofs -3u 3u 3u
let rhold = (v(vctl2)[2]-v(vctl2)[0])/6u
let dv3 = (v(vctl2)[2]-v(vctl2)[1])*1000
let dv3n = (v(vctl2)[0]-v(vctl2)[1])*1000
echo "fllcp_hold_r_ohm = $&rhold"
echo "fllcp_hold_shift_at_3ua_mv = $&dv3"
echo "fllcp_hold_shift_at_minus3ua_mv = $&dv3n"
* source current (up static high) against vctl
alter vup dc=$vddstr
dc vc 0.25 0.95 0.05
meas dc isrc_025 find i(vc) at=0.25
meas dc isrc_060 find i(vc) at=0.6
meas dc isrc_095 find i(vc) at=0.95
let a = isrc_025*1e6
let b = isrc_060*1e6
let c = isrc_095*1e6
echo "fllcp_source_ua_at_0v25 = $&a"
echo "fllcp_source_ua_at_0v60 = $&b"
echo "fllcp_source_ua_at_0v95 = $&c"
op
let ion = -i(vdc)*1e6
echo "fllcp_supply_sourcing_ua = $&ion"
alter vup dc=0
alter vdn dc=$vddstr
dc vc 0.25 0.95 0.05
meas dc isnk_025 find i(vc) at=0.25
meas dc isnk_060 find i(vc) at=0.6
meas dc isnk_095 find i(vc) at=0.95
let a = -isnk_025*1e6
let b = -isnk_060*1e6
let c = -isnk_095*1e6
echo "fllcp_sink_ua_at_0v25 = $&a"
echo "fllcp_sink_ua_at_0v60 = $&b"
echo "fllcp_sink_ua_at_0v95 = $&c"
alter vdn dc=0
* leakage into vctl with hold off: pump enabled but idle, then pump disabled
dc vc 0.25 0.95 0.05
let lk = vecmax(abs(i(vc)))*1e9
echo "fllcp_leak_idle_max_na = $&lk"
alter ven dc=0
dc vc 0.25 0.95 0.05
let lk = vecmax(abs(i(vc)))*1e9
echo "fllcp_leak_off_max_na = $&lk"
op
let ioff = -i(vdc)*1e6
echo "fllcp_supply_off_ua = $&ioff"
.endc
.end
