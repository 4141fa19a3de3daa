sspd operating point: bias, tail, pair gm and gm/ID, mirror currents, with the pump on (static)
* Static states: trk = 1 (track), pls = 1 (pump on), en = 1; tank pins at vddh through 30 ohm;
* vctl held at 0.6 V through an ammeter; ib = 50 uA bench source into the ib pin. A second
* operating point with pls = 0 gives the leakage into vctl while the pump is idle, and a third
* with en = 0 the current with the pump off. Device figures are the OSDI PSP operating-point
* values (@n.xs.<device>.nsg13_lv_nmos[...]).
.option method=trap
vsup vdd 0 {vdd}
vgnd vss 0 0
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vpls pls 0 {vdd}
vplsb plsb 0 0
ven en 0 {vdd}
iib vdd ib 50u
vcs vcx 0 0.6
vam vctl vcx 0
vtp tps 0 {vddh}
vtn tns 0 {vddh}
rtp tps inp 30
rtn tns inn 30
xs vdd vss inp inn trk trkb pls plsb en ib vctl sspd
.control
set noaskquit
op
let ivctl = i(vam)
let isup = -i(vsup)
let itail = @n.xs.xnt.nsg13_lv_nmos[ids]
let i1 = @n.xs.xm1.nsg13_lv_nmos[ids]
let i2 = @n.xs.xm2.nsg13_lv_nmos[ids]
let gm1 = @n.xs.xm1.nsg13_lv_nmos[gm]
let gmid1 = gm1/i1
let gmb = @n.xs.xnb.nsg13_lv_nmos[gm]
let gmidb = gmb/@n.xs.xnb.nsg13_lv_nmos[ids]
let gmp = @n.xs.xp1.nsg13_lv_pmos[gm]
let gmidp = gmp/abs(@n.xs.xp1.nsg13_lv_pmos[ids])
let vdsatt = @n.xs.xnt.nsg13_lv_nmos[vdss]
echo "op_pls1: vcm = $&v(xs.vcm) sp = $&v(xs.sp) hp = $&v(xs.hp) ib_pin = $&v(ib) tg = $&v(xs.tg)"
echo "op_pls1: tail = $&v(xs.tail) cs = $&v(xs.cs) d1 = $&v(xs.d1) d3 = $&v(xs.d3) tail_vdsat = $&vdsatt"
echo "op_pls1: itail_A = $&itail i_m1 = $&i1 i_m2 = $&i2 gm_m1_S = $&gm1 gmid_m1 = $&gmid1"
echo "op_pls1: gmid_diode = $&gmidb gmid_pload = $&gmidp"
echo "op_pls1: ivctl_A = $&ivctl isupply_A = $&isup"
alter vpls dc=0
alter vplsb dc={vdd}
op
let ivctl = i(vam)
let isup = -i(vsup)
echo "op_pls0: ivctl_A = $&ivctl isupply_A = $&isup cs = $&v(xs.cs) csd = $&v(xs.csd)"
alter ven dc=0
op
let ivctl = i(vam)
let isup = -i(vsup)
echo "op_en0: ivctl_A = $&ivctl isupply_A = $&isup tg = $&v(xs.tg)"
alter ven dc={vdd}
alter vpls dc={vdd}
alter vplsb dc=0
dc vcs 0.2 1.0 0.05
let iv = i(vam)*1e6
print v(vcx) iv
.endc
.end
