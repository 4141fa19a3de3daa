hdiv4_op: hdiv4 operating point with en high and en low: supply currents, bias and level nodes
* inp = inn at the div2 output level (vddh - 0.2 V); en = vdd, then en = 0.
.param ven=1
vh vddh 0 {vddh}
ven en 0 {ven*vdd}
vip inp 0 {vddh-0.2}
vin inn 0 {vddh-0.2}
xh vddh 0 inp inn en op on hdiv4
.control
op
let i_on_ma = -i(vh)*1e3
let ien_on_ua = -i(ven)*1e6
* collector currents: stage-1 latch tail, stage-1 follower sink, stage-2 tail, stage-2 sink, reference
show q.xh.xqam7.qnpn13g2 : ic
show q.xh.xqa3.qnpn13g2 : ic
show q.xh.xqbm7.qnpn13g2 : ic
show q.xh.xqb3.qnpn13g2 : ic
show q.xh.xqb.qnpn13g2 : ic
print i_on_ma ien_on_ua v(xh.nb) v(xh.ackp) v(xh.amx) v(xh.amt) v(xh.aip) v(op) v(xh.bckp) v(xh.bmx) v(xh.ams) v(xh.aes1)
alterparam ven=0
reset
op
let i_off_na = -i(vh)*1e9
let ien_off_na = -i(ven)*1e9
print i_off_na ien_off_na v(xh.nb) v(xh.ackp) v(xh.amx) v(xh.bmx) v(xh.aef1) v(xh.ams) v(xh.aes1)
.endc
.end
