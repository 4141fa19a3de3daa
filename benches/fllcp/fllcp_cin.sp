fllcp_cin: charge drawn by each input of fllcp on a rising edge, as an input capacitance C = Q / vdd
* Each pin is driven through 50 ohm with a 40 ps edge at its own time: en 1 ns, up 3 ns, dn 5 ns,
* hold 7 ns (up falls at 4 ns before dn rises). vctl is forced to 0.6 V.
.option method=trap
vdc vdd_c 0 {vdd}
vdb vdd_b 0 {vdd}
iib vdd_b ib 50u
vse se 0 pulse(0 {vdd} 1n 40p 40p 10n 20n)
vsu su 0 pulse(0 {vdd} 3n 40p 40p 960p 20n)
vsd sd 0 pulse(0 {vdd} 5n 40p 40p 960p 20n)
vsh sh 0 pulse(0 {vdd} 7n 40p 40p 960p 20n)
re se en 50
ru su up 50
rd sd dn 50
rh sh hold 50
vc vctl 0 0.6
x1 vdd_c 0 up dn en hold ib vctl fllcp
.control
tran 2p 9n 0 5p
let vdd_now = v(vdd_c)[0]
meas tran qe integ i(vse) from=0.9n to=1.6n
meas tran qu integ i(vsu) from=2.9n to=3.6n
meas tran qd integ i(vsd) from=4.9n to=5.6n
meas tran qh integ i(vsh) from=6.9n to=7.6n
let ce = -qe/vdd_now*1e15
let cu = -qu/vdd_now*1e15
let cd = -qd/vdd_now*1e15
let ch = -qh/vdd_now*1e15
echo "fllcp_cin_en_ff = $&ce"
echo "fllcp_cin_up_ff = $&cu"
echo "fllcp_cin_dn_ff = $&cd"
echo "fllcp_cin_hold_ff = $&ch"
.endc
.end
